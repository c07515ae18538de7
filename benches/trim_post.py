"""trim: residual of the feedthrough after trim, the error before it, one code step's weight, one die, and each
run's DC state at t = 0.

Reads trim_<run>.txt (time, bs, pa) and the die marks that the deck printed (run.log) from the run folder. While the
committed code is 0 the deck runs no separate trimmed transient (it would be the raw run again) and says so in
run.log; the raw run's reading then stands for it."""
import os
import re

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
log = open(os.path.join(d, "run.log")).read()
same = re.search(r"^trimmed_is_raw = 1", log, re.M) is not None
r = {}
coil0, vcmc0 = [], []
for run in ("ref", "raw", "trimmed", "s1", "s4"):
    if run == "trimmed" and same:
        r[run] = r["raw"]
        continue
    t, (bs, pa, rsti, ppb, icoil, vcmc) = bsm.load(os.path.join(d, f"trim_{run}.txt"))
    b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
    # the span's runs are short: their readings are the first settled sinc3/16 outputs (see benches/trim.sp)
    r[run] = bsm.reading(b, m=16) if run in ("s1", "s4") else bsm.reading(b)
    c0, e0 = bsm.dc_state(icoil, vcmc, v)
    coil0.append(abs(c0))
    vcmc0.append(abs(e0))
span = r["s1"] - r["s4"]
if span <= 0:
    raise SystemExit(f"span is {100 * span:.2f}% FS in the trim bench")
marks = [float(x) for x in re.findall(r"^die_mark_\w+ = ([-+0-9.eE]+)", log, re.M)]
if len(marks) != 5:
    raise SystemExit(f"expected five die marks in run.log, found {len(marks)}")
print(f"reading_no_target = {r['trimmed']:.5f}")
print(f"reading_no_target_no_cft = {r['ref']:.5f}")
print(f"reading_no_target_code0 = {r['raw']:.5f}")
print(f"span_sinc16_pct = {100 * span:.3f}")
print(f"before_pct_span = {100 * abs(r['raw'] - r['ref']) / span:.3f}")
print(f"before_signed_pct_fs = {100 * (r['raw'] - r['ref']):.4f}")
print(f"residual_pct_span = {100 * abs(r['trimmed'] - r['ref']) / span:.3f}")
code = re.search(r"^set code_committed = ([-+]?\d+)", open(os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                                       "trim.sp")).read(), re.M)
if code and int(code.group(1)) != 0 and not same:
    c = int(code.group(1))
    print(f"lsb_pct_span = {100 * abs(r['trimmed'] - r['raw']) / abs(c) / span:.4f}")
    print(f"lsb_signed_pct_fs = {100 * (r['trimmed'] - r['raw']) / c:.5f}")
print(f"die_mark_spread_uv = {max(marks) - min(marks):.6f}")
print(f"coil_dc_t0_ua = {max(coil0):.3f}")
print(f"vcmc_t0_err_mv = {max(vcmc0):.3f}")

"""dcinject: shift of the 4 mm reading with 100 uA DC into DRV (review R3), four sinc3/32 outputs averaged, and each
run's DC state at t = 0 (the coil's DC current less the injected 100 uA, VCMC)."""
import os

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
r = {}
coil0, vcmc0 = [], []
for run in ("0", "100"):
    t, (bs, pa, rsti, ppb, icoil, vcmc) = bsm.load(os.path.join(d, f"dcinject_{run}.txt"))
    b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
    r[run] = bsm.reading(b, count=4)
    c0, e0 = bsm.dc_state(icoil, vcmc, v, injected=float(run) * 1e-6)
    coil0.append(abs(c0))
    vcmc0.append(abs(e0))
print(f"reading_4mm = {r['0']:.5f}")
print(f"reading_4mm_dc100u = {r['100']:.5f}")
print(f"dc_shift_pct_fs = {100 * abs(r['100'] - r['0']):.4f}")
print(f"coil_dc_t0_ua = {max(coil0):.3f}")
print(f"vcmc_t0_err_mv = {max(vcmc0):.3f}")

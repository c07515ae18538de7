#!/usr/bin/env python3
"""startup: the readings after a power-up from a supply ramp with no operating point (first review C6).

A command bench (held/nowprox-held.toml, make startup): signoff runs it at each corner with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR set. Four whole-circuit transients of benches/frontend.inc, started side by
side (one ngspice thread each):
  ref_1mm, ref_4mm    the plate at 1 mm and 4 mm from the operating point, as the readout bench runs them
                      (RST_N released at 0.3 us, 27 us);
  ramp_1mm, ramp_4mm  the same from nothing: every node at 0 V (uic), the supply ramping from 0 V to vdd in
                      T_RAMP, RST_N low until T_REL after the ramp's end, then the same 27 us. The carrier and
                      CLK8 run from t = 0: the board's sources are up before the front end's supply.
T_REL is the power-up time this bench allows before RST_N rises (the datasheet's rst_n row gives it): the
driver's DC output current after a ramp dies out over some 100 us at ss_cold (docs/notes/startup-whole.md).
Prints each reading, both spans (span_pct_ref, span_pct_ramp), startup_shift_fs (the larger |ramp - ref| of the
two positions), the lock time after the release, and the ramp runs' DC state just before the release (the coil's
mean current over the last two carrier periods, VCMC's distance from vdda/2, the larger of the two runs), and the
reference runs' DC state at t = 0. A power-up that leaves a block in a false state (a dead preamp bias, DC in the
coil) reads far off the reference.
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bitstream as bsm  # noqa: E402
from spicerun import env, frontend, ngspice_all  # noqa: E402

T_RAMP = 1e-6        # supply ramp, 0 V to vdd
T_REL = 150e-6       # RST_N's release after the ramp's end
T_READ = 27e-6       # from the release to the end of a run: the readout bench's run
SAVE = "v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc)"


def deck(name, pos, ramp):
    if ramp:
        par = f"alterparam sup0=0\nalterparam tsup={T_RAMP:g}\nalterparam trel={T_RAMP + T_REL:g}"
        tran = f"tran 5n {T_RAMP + T_REL + T_READ:g} uic"
    else:
        par = "alterparam sup0=1\nalterparam tsup=1n\nalterparam trel=0.3u"
        tran = f"tran 5n {T_READ:g}"
    return f"""startup {name}: plate at {pos} mm, {'from a supply ramp with no operating point' if ramp else 'from the operating point'}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
{frontend()}
.save {SAVE}
.control
set num_threads=1
alterparam pos={pos}
{par}
reset
{tran}
wrdata {name}.txt {SAVE}
.endc
.end
"""


def clock_end():
    """The last corner of the CLK8 source that frontend.inc includes (benches/clk8.inc), in seconds."""
    text = open(os.path.join(HERE, "clk8.inc")).read()
    times = re.findall(r"([0-9.]+)n\s+(?:0|\{vdd\})", text)
    if not times:
        raise SystemExit("benches/clk8.inc lists no corners")
    return float(times[-1]) * 1e-9


def main():
    v = bsm.vdd()
    d = env("SIGNOFF_DIR")
    if clock_end() < T_RAMP + T_REL + T_READ:
        raise SystemExit(f"CLK8 (benches/clk8.inc) stops at {clock_end() * 1e6:.1f} us, before the ramp runs end")
    runs = [(f"{kind}_{pos}mm", pos, kind == "ramp") for pos in (1, 4) for kind in ("ref", "ramp")]
    ngspice_all([(name, deck(name, pos, ramp)) for name, pos, ramp in runs])
    r, lock, coil_dc, vcmc_err, coil0, vcmc0 = {}, [], [], [], [], []
    t_rel = T_RAMP + T_REL
    for name, pos, ramp in runs:
        t, (bs, pa, rsti, ppb, icoil, vcmc) = bsm.load(os.path.join(d, f"{name}.txt"))
        if not ramp:
            c0, e0 = bsm.dc_state(icoil, vcmc, v)
            coil0.append(abs(c0))
            vcmc0.append(abs(e0))
            b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
            r[name] = bsm.reading(b)
            continue
        # the DC state just before the release: the coil's mean current over two carrier periods, VCMC
        before = (t >= t_rel - 1e-6) & (t < t_rel)
        tb, ib = t[before], icoil[before]
        coil_dc.append(abs(float(np.sum(np.diff(tb) * (ib[1:] + ib[:-1]) / 2) / (tb[-1] - tb[0]))) * 1e6)
        vcmc_err.append(abs(float(np.interp(t_rel, t, vcmc)) - v / 2) * 1e3)
        # read from the release on (before it the supply is still low and the reset line with it)
        after = t >= t_rel
        t, bs, pa, rsti, ppb = t[after], bs[after], pa[after], rsti[after], ppb[after]
        lock.append((bsm.lock_time(t, rsti, v) - t_rel) * 1e9)
        b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
        r[name] = bsm.reading(b)
    for name, _, _ in runs:
        print(f"reading_{name} = {r[name]:.5f}")
    span_ref = r["ref_1mm"] - r["ref_4mm"]
    span_ramp = r["ramp_1mm"] - r["ramp_4mm"]
    print(f"span_pct_ref = {100 * span_ref:.3f}")
    print(f"span_pct_ramp = {100 * span_ramp:.3f}")
    shift = max(abs(r[f"ramp_{p}mm"] - r[f"ref_{p}mm"]) for p in (1, 4))
    print(f"startup_shift_fs = {shift:.5f}")
    print(f"startup_shift_pct_span = {100 * shift / span_ref:.3f}")
    print(f"startup_lock_ns = {max(lock):.1f}")
    print(f"startup_coil_dc_ua = {max(coil_dc):.3f}")
    print(f"startup_vcmc_err_mv = {max(vcmc_err):.3f}")
    print(f"coil_dc_t0_ua_ref = {max(coil0):.3f}")
    print(f"vcmc_t0_err_mv_ref = {max(vcmc0):.3f}")


if __name__ == "__main__":
    main()

"""drift: reading change over -40 to 125 C, ppm of the span (mean of the two ends) per degree, and each run's DC
state at t = 0 (the coil's DC current, VCMC)."""
import os

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
r = {}
coil0, vcmc0 = [], []
for p in (1, 4):
    for tc in (-40, 125):
        t, (bs, pa, rsti, ppb, icoil, vcmc) = bsm.load(os.path.join(d, f"drift-{p}-{tc}.txt"))
        b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
        r[p, tc] = bsm.reading(b)
        c0, e0 = bsm.dc_state(icoil, vcmc, v)
        coil0.append(abs(c0))
        vcmc0.append(abs(e0))
        print(f"reading_{p}mm_{tc if tc >= 0 else 'm' + str(-tc)}c = {r[p, tc]:.5f}")
span = 0.5 * (r[1, -40] - r[4, -40] + r[1, 125] - r[4, 125])
if span <= 0:
    raise SystemExit(f"mean span over -40 and 125 C is {100 * span:.2f}% FS")
worst = max(abs(r[p, 125] - r[p, -40]) for p in (1, 4)) / span / 165.0
print(f"ppm_span_per_c = {worst * 1e6:.1f}")
print(f"coil_dc_t0_ua = {max(coil0):.3f}")
print(f"vcmc_t0_err_mv = {max(vcmc0):.3f}")

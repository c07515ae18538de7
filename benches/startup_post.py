"""startup: the reading after a start-up from a supply ramp with no operating point (first review C6).

Reads startup_ref.txt (the 4 mm run from the operating point) and startup_ramp.txt (every node at 0 V, the
supply ramping to vdd, RST_N released at 60 us; columns: time, bs, pa, rsti, ppb, coil current, vcmc, vdda)
and prints both readings, their difference, the lock time after the release and the ramp run's DC state just
before the release: the coil's mean current over the last two carrier periods and VCMC's distance from vdda/2.
A start-up that lands in a false state (0.4 mA DC in the coil, a starved preamp) reads far off the reference."""
import os

import numpy as np

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
t, (bs, pa, rsti, ppb, icoil, vcmc, vdda) = bsm.load(os.path.join(d, "startup_ref.txt"))
b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
ref = bsm.reading(b)
c0, e0 = bsm.dc_state(icoil, vcmc, v)

t, (bs, pa, rsti, ppb, icoil, vcmc, vdda) = bsm.load(os.path.join(d, "startup_ramp.txt"))
t_rel = 60e-6
if abs(vdda[-1] - v) > 1e-3:
    raise SystemExit(f"the ramp run's supply ends at {vdda[-1]:.4f} V, not {v} V")
before = (t >= t_rel - 1e-6) & (t < t_rel)
tb = t[before]
ib = icoil[before]
coil_dc = float(np.sum(np.diff(tb) * (ib[1:] + ib[:-1]) / 2) / (tb[-1] - tb[0])) * 1e6
vcmc_err = float(np.interp(t_rel, t, vcmc) - v / 2) * 1e3
lock = bsm.lock_time(t, rsti, v)
b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
ramp = bsm.reading(b)
print(f"reading_4mm_ref = {ref:.5f}")
print(f"reading_4mm_ramp = {ramp:.5f}")
print(f"startup_shift_fs = {abs(ramp - ref):.5f}")
print(f"startup_lock_ns = {(lock - t_rel) * 1e9:.1f}")
print(f"startup_coil_dc_ua = {abs(coil_dc):.3f}")
print(f"startup_vcmc_err_mv = {abs(vcmc_err):.3f}")
print(f"coil_dc_t0_ua_ref = {abs(c0):.3f}")
print(f"vcmc_t0_err_mv_ref = {abs(e0):.3f}")

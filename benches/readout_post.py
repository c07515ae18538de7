"""readout: readings at 1 mm and 4 mm, span, drive step, plate loss, integrator 1's swing, DC state at t = 0.

Reads readout_<run>.txt (time, bs, pa, rsti, ppb, o1p - o1n, coil current, vcmc) from the run folder and prints
the figures of the locked rows (span_pct, reading_1mm, reading_4mm, drive_shift_pct_span), of the project's rows
on integrator 1's peak swing (review R1), on the plate's loss term (second review, case 1: the 1 mm reading with
the plate's resistance doubled) and on each run's DC state at t = 0 (the coil's DC current and VCMC: a whole-
circuit operating point can land in a false state, with 0.4 mA DC in the coil)."""
import os

import numpy as np

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
r = {}
swing = 0.0
coil0, vcmc0 = [], []
for run in ("1mm", "1mm_rp2", "4mm", "4mm_08", "4mm_12"):
    t, (bs, pa, rsti, ppb, o1, icoil, vcmc) = bsm.load(os.path.join(d, f"readout_{run}.txt"))
    b, edges = bsm.bits(t, bs, pa, rsti, v, ppb)
    r[run] = bsm.reading(b)
    after = t >= edges[0]
    swing = max(swing, float(np.max(np.abs(o1[after]))))
    c0, e0 = bsm.dc_state(icoil, vcmc, v)
    print(f"coil_dc_t0_ua_{run} = {c0:.3f}")
    coil0.append(abs(c0))
    vcmc0.append(abs(e0))
span = r["1mm"] - r["4mm"]
print(f"reading_1mm = {r['1mm']:.5f}")
print(f"reading_1mm_plate_r2 = {r['1mm_rp2']:.5f}")
print(f"reading_4mm = {r['4mm']:.5f}")
print(f"reading_4mm_drive08 = {r['4mm_08']:.5f}")
print(f"reading_4mm_drive12 = {r['4mm_12']:.5f}")
print(f"span_pct = {100 * span:.3f}")
print(f"int1_swing_v = {swing:.4f}")
print(f"plate_loss_shift_pct_fs = {100 * abs(r['1mm_rp2'] - r['1mm']):.3f}")
print(f"coil_dc_t0_ua = {max(coil0):.3f}")
print(f"vcmc_t0_err_mv = {max(vcmc0):.3f}")
if span <= 0:
    raise SystemExit(f"span is {100 * span:.2f}% FS: the reading does not rise as the target nears (R1)")
shift = max(abs(r["4mm_08"] - r["4mm"]), abs(r["4mm_12"] - r["4mm"])) / span
print(f"drive_shift_pct_span = {100 * shift:.3f}")

"""readout: readings at 1 mm and 4 mm, span, drive step and integrator 1's swing.

Reads readout_<run>.txt (time, bs, pa, o1p - o1n) from the run folder and prints the figures of the locked rows
(span_pct, reading_1mm, reading_4mm, drive_shift_pct_span) and of the project's row on integrator 1's peak
swing (review R1)."""
import os

import numpy as np

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
r = {}
swing = 0.0
for run in ("1mm", "4mm", "4mm_08", "4mm_12"):
    t, (bs, pa, rsti, ppb, o1) = bsm.load(os.path.join(d, f"readout_{run}.txt"))
    b, edges = bsm.bits(t, bs, pa, rsti, v, ppb)
    r[run] = bsm.reading(b)
    after = t >= edges[0]
    swing = max(swing, float(np.max(np.abs(o1[after]))))
span = r["1mm"] - r["4mm"]
print(f"reading_1mm = {r['1mm']:.5f}")
print(f"reading_4mm = {r['4mm']:.5f}")
print(f"reading_4mm_drive08 = {r['4mm_08']:.5f}")
print(f"reading_4mm_drive12 = {r['4mm_12']:.5f}")
print(f"span_pct = {100 * span:.3f}")
print(f"int1_swing_v = {swing:.4f}")
if span <= 0:
    raise SystemExit(f"span is {100 * span:.2f}% FS: the reading does not rise as the target nears (R1)")
shift = max(abs(r["4mm_08"] - r["4mm"]), abs(r["4mm_12"] - r["4mm"])) / span
print(f"drive_shift_pct_span = {100 * shift:.3f}")

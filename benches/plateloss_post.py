"""plateloss: reading shift at 1 mm when the plate's resistance alone doubles (second review, case 1)."""
import os

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
r = {}
for rp in (1, 2):
    t, (bs, pa, rsti, ppb) = bsm.load(os.path.join(d, f"plateloss_{rp}.txt"))
    b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
    r[rp] = bsm.reading(b)
print(f"reading_1mm = {r[1]:.5f}")
print(f"reading_1mm_plate_r2 = {r[2]:.5f}")
print(f"plate_loss_shift_pct_fs = {100 * abs(r[2] - r[1]):.3f}")

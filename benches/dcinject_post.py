"""dcinject: shift of the 4 mm reading with 100 uA DC into DRV (review R3), four sinc3/32 outputs averaged."""
import os

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
r = {}
for run in ("0", "100"):
    t, (bs, pa, rsti, ppb) = bsm.load(os.path.join(d, f"dcinject_{run}.txt"))
    b, _ = bsm.bits(t, bs, pa, rsti, v, ppb)
    r[run] = bsm.reading(b, count=4)
print(f"reading_4mm = {r['0']:.5f}")
print(f"reading_4mm_dc100u = {r['100']:.5f}")
print(f"dc_shift_pct_fs = {100 * abs(r['100'] - r['0']):.4f}")

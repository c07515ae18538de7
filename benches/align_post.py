"""align: readings and lock times for RST_N released in each of the four quarters (review R11)."""
import os
import re

import bitstream as bsm

v = bsm.vdd()
d = bsm.rundir()
log = open(os.path.join(d, "run.log")).read()
rel = {int(q): float(x) for q, x in re.findall(r"^release_ns_(\d) = ([-+0-9.eE]+)", log, re.M)}
if sorted(rel) != [0, 1, 2, 3]:
    raise SystemExit(f"release times missing from run.log: {sorted(rel)}")
readings, locks = [], []
for q in range(4):
    t, (bs, pa, rsti, ppb) = bsm.load(os.path.join(d, f"align_{q}.txt"))
    b, edges = bsm.bits(t, bs, pa, rsti, v, ppb)
    r = bsm.reading(b)
    low = t[(t > rel[q]) & (rsti < v / 2)]
    if not len(low):
        raise SystemExit(f"quarter {q}: the aligner never locked")
    locks.append((low[0] - rel[q]) * 1e9)
    readings.append(r)
    print(f"reading_q{q} = {r:.5f}")
    print(f"lock_ns_q{q} = {locks[-1]:.1f}")
print(f"spread_pct_fs = {100 * (max(readings) - min(readings)):.4f}")
print(f"lock_ns = {max(locks):.1f}")

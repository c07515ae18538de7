"""offset: integrator 1's error charge per cycle with every input at zero, in % of a full-scale DAC charge.

Integrator 1's differential output is read 2 ns before phase A rises, 4 and 32 cycles after lock; the slope
times C_I1 = 4.0 pF is the error charge per cycle, against C_REF x 0.4 V = 0.4 pC (review R9)."""
import os

import numpy as np

import bitstream as bsm

C_I1 = 4.0e-12
Q_FS = 1.0e-12 * 0.4
v = bsm.vdd()
t, (o1, pa, rsti) = bsm.load(os.path.join(bsm.rundir(), "offset.txt"))
low = t[rsti < v / 2]
if not len(low):
    raise SystemExit("the phase logic never locked: integrator 1 stayed in reset")
edges = bsm.rising(t, pa, v / 2)
edges = edges[edges > low[0]]
if len(edges) < 34:
    raise SystemExit(f"only {len(edges)} cycles after lock; 34 needed")
a, b = np.interp(edges[4] - 2e-9, t, o1), np.interp(edges[32] - 2e-9, t, o1)
q = C_I1 * (b - a) / 28
print(f"o1_drift_mv = {1e3 * (b - a):.4f}")
print(f"offset_pct_fs = {100 * abs(q) / Q_FS:.5f}")

# Driver: output window at ss_cold

**Failure.** out_window_vpp fell from 0.60 (first cut, 50 mV steps) to 0.30 to 0.45 V (second cut, 25 mV steps).

**Cause.** Not saturation: both current peaks drifted linearly with the forced level (0.06 % a step at ss_cold).
The replicas' drains sit at X while drv sits at the forced level, so the outputs' main devices ran at another
average V_DS than the replicas', and the cascoded outputs' conductance at the peaks (40 to 90 uS: L 0.35 mains
near the edge of saturation behind L 0.7 cascodes) turned that into a DC current of 50 uS x the level.

**Fix (third cut).** Two slow servos (symmetrical OTAs at 1.25 uA) move the output cascode gates until the outputs'
main drains (po, no) average the replicas' (pr, nr). Window 0.65 V at ss_cold (0.41 to 1.06 V; the low end is
the bench's range), 0.65 at tt. A first servo whose output was tied to the replica gate by a capacitor made both
gates bounce with po and gave HD3 of -36 to -45 dBc (driver-servo-gate.md).

# Driver: DC output current and X's reference

**Failure.** Shortening the composites' cascodes (L 1 to 0.5, for phase) raised the DC output current to 13 uA
(tt) and 19 uA (ff_cold); later, X 56 mV below its reference.

**Cause.** X (A's cascode drain, 0.45 vdda) and yb (B's cascode drain, the flip mirror's diode) differed by 0.1
to 0.2 V, and the shorter cascodes pass that to I_A - I_B, which the outputs copy 20x. The 56 mV: the one-sided
error amp had XA1's drain at 0.8 V and XA2's at vdda, and the natives' output conductance is high.

**Fix.** X's reference is yb through 1 Mohm and 1.8 pF, so both cascodes (and both flip-mirror cascodes) see equal
drains; the flip mirror is narrow (W/L 18) so that yb (0.76 to 0.81 V) suits the replicas' stacks. XA2 has its
own cascode (XA2C). DC output current 1.3 to 2.1 uA.

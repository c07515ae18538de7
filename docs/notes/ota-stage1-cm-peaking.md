# OTA stage 1: local common-mode loop peaked near 2 MHz

**Seen.** With the loads' gates driven from the midpoint of the 2 x 500 kohm common-mode sense, the
common-mode output impedance of the OTA in its integrator rose from 52 dB ohm at DC to a 71 dB ohm peak at
1.8 MHz, and the stage-1 common mode peaked at 3 MHz. Holding the loads' gates at their DC value (AC open)
removed the peak, so the culprit was stage 1's own common-mode loop, not the SC CMFB.

**Cause.** That loop (gain gm3 x R_out1 of about 100) has two poles of about the same frequency: the sense
midpoint (250 kohm against about 2 pF of load gates, 300 kHz) and the stage-1 output (R_out1 against Cc).

**Fix.** 200 fF MIM in parallel with each sense resistor: a zero at 1.6 MHz. The peak is gone (CM step
responses are monotonic); the stage-1 CM loop margin reads 52 to 65 deg over the corners with the
Middlebrook probe Vpcm1. The 200 fF load each stage-1 output with 0.2 pF more, which the Miller
compensation absorbs.

# Driver: composite A at ss_hot

**Failure (first cut).** At ss_hot, 1.2x: HD3 -48.9 dBc and the phase of i 1.26 deg behind -v(car).

**Cause.** A's cascode had 0.1 V of room below X at 125 C and X swung 55 mV (loop gain 33 dB at 2 MHz).

**Fix.** X now swings 15 to 25 mV (the loop's zero sits at X, driver-x-loop.md): A's cascode keeps 0.2 V. The
remaining ss_hot HD3 (about -53 dBc) comes from the loop error, not the composites (their own h3 is -60 dBc),
and an HD2 of about -47 dBc from the PMOS output cascode touching triode at the top of drv (vcp tracks the
outputs' V_DSAT poorly at 125 C). Third cut: tracking cascode biases (driver-cascode-bias.md), HD3 -58 dBc and
HD2 -50 dBc at ss_hot.

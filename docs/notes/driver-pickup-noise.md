# Driver: output-current noise at the pick-up (open)

**Failure.** pickup_noise_uv is about 400 uV rms (tt) against about 12 uV left for the driver.

**Cause.** The coil-current noise is flat (0.3 to 0.43 nA/rtHz from 1 to 40 MHz: flip mirror, composites,
replicas x20), and the pick-up sees w M12 i_n, rising with f: the 12 to 50 MHz part of the weighted band
dominates. No resonance of the primary shows below 50 MHz in the bench (sensor model only, no pin capacitance).
12 uV needs about 10 pA/rtHz flat to 50 MHz, less than the thermal noise of R_S's own current (9 pA/rtHz).

**To do (plan level).** Roll the coil current off above a few MHz outside the driver's loop (a shunt
capacitance at PRIP or DRV sized with the phase row), or narrow the pick-up band; the driver alone cannot reach it.

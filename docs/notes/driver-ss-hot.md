# Driver: composite A at ss_hot (open)

**Failure.** At ss_hot, 1.2x: HD3 -48.9 dBc and the phase of i 1.26 deg behind -v(car) (tt 0.73), so the
spread over corners is 0.72 deg against 0.5.

**Cause.** At 125 C the LVT devices need V_DSAT of 0.29 V (composite PMOS) and 0.18 V (its cascode), which
leaves X about 0.1 V of room below composite A's cascode; X swings 55 mV at ss_hot (the loop's gain at 2 MHz is
lowest there, 33 dB), so A's cascode touches triode at the peaks and A lags by 1.3 deg.

**To do.** More loop gain at 2 MHz (see driver-x-loop.md), or set X from a replica of composite A's headroom
instead of a fixed 0.45 vdda.

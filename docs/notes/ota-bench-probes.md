# OTA bench: operating point and probe pitfalls

**Seen.** (1) With 1 Tohm DC paths across C_I1 every operating point failed Newton and dynamic gmin
stepping, and passed only by true gmin stepping. (2) The "gain at +-0.3 V output" first read 65 dB at
ss_cold: the DC input that set the swing, in series with inp under unity DC feedback, also lifted the
OTA's input common mode to 1.13 V and put the NMOS cascodes in triode. (3) A common-mode Middlebrook probe
at the OTA outputs read a loop gain below 0 dB at all frequencies.

**Cause.** (1) 1e-12 S beside the default gmin leaves the summing nodes nearly floating. (2) In the
integrator the inputs stay at vcm while the outputs swing; the test did not. (3) The CMFB capacitors sit
inside the OTA, at its output pins, so the CMFB loop does not pass through a probe outside the pins.

**Fix.** (1) 10 Gohm (corner 4 Hz; the DC gain is read as Vod/Vid, which the DC path does not change).
(2) The swing is set by DC sources in series with the DC feedback resistors, inputs at vcm.
(3) Two 0 V probe sources inside npx_ota (Vpcmf at the sinks' gates, Vpcm1 at the loads' gates), driven by
the bench with alter and internal current injection.

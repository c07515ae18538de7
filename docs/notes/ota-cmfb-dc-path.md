# OTA: switched-capacitor CMFB had no operating point

**Seen.** In a plain operating point (no .ic), as every whole-circuit run starts, the Castello SC CMFB's
node cmfb had no DC path: it sat at about 4 mV, the sinks were off and both outputs of both integrators'
OTAs sat at vdd (+893 mV from VCMC at tt). With cmfb clamped to V(vbn) the outputs started near 0 V and
took more than 8 us to come back. The OTA bench had hidden this with a time-averaged CMFB source.

**Cause.** (1) Capacitors and open switches give cmfb no DC definition. (2) The Castello's steady state is
V(cmfb) - V(vbn) = Vocm - V(vcm): the output CM is off by whatever gate offset the sinks need to match
m5's current, 8 to 19 mV over the corners, and V(cmfb) = V(vbn) is not a solution. (3) Its refresh moves
the stored level by Cs/(Cs + Cf) per cycle, about 1.2 us per time constant, and slower when railed.

**Fix.** A continuous-time CMFB: the same Cf from each output into cmfb for the fast path, plus 2 x 500
kohm sensing the output mean and a 0.3 uA PMOS-pair amplifier against vcm driving cmfb for DC. Its gm is kept
low (gm / 2Cf of 1 to 2 MHz, under the 5 to 6 MHz CM crossover; at twice the current ff_cold fell to 61 deg).
Operating point, reset closed: output CM within 1.0 mV of vcm at all four corners (3.9 mV rms over
mismatch samples); CM loop PM 71 to 96 deg. The Castello's 12 switches and 4 inverters are gone (32 to 23
MOS). In the whole circuit (operating point, then 3 us) both OTAs start within 1.0 mV of VCMC; VCMC itself
ripples 14 to 18 mV pp at 2 MHz (the coil current into the 10 nF), which the CM loop follows with a lag,
so at the phase ends |CM - VCMC| reaches 9 mV at tt and 14 mV at ss_cold.

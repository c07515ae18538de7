# Preamp: sink current starved by mirror V_DS errors

**Symptom.** With all mirrors built of equal fingers (top 56, half tail 49, sink 7 per side) the
sinks carried 34 uA at tt and 23 uA at ss_cold instead of 77 uA: at 0.3 V output peak the signal
current (23 uA) would empty the cascode branch.

**Cause.** The sink current is the difference of two large currents (0.62 mA top, 0.54 mA half tail).
The diode references sat at a V_DS of 0.6 V, the top sources at 0.2 V and the tail at 0.2 to 0.45 V:
a few % of channel-length modulation in each moved the difference by tens of %.

**Fix.** Each reference finger is cascoded like the fingers it sets: the PMOS references under a copy
of the PMOS cascode (gate vbpc), the tail diode under a 1/49 copy of an input device (gate at vcm).
The CMFB reference vbref comes from a 1/7 replica of a whole folded branch, so its residual error
cancels: sinks 76 uA (tt), 63 to 98 uA over corners; output CM within 4 mV of vcm.

**Since.** The vbref replica went with the SC CMFB (docs/notes/preamp-cmfb-op.md); the cascoded
reference fingers stay, and the continuous-time CMFB absorbs the residual sink error.
**Again.** With the SC CMFB back, vbref comes from a replica at 1/24 of a side (5 : 4 : 1 half fingers) that
hangs on the main tail node (docs/notes/preamp-sc-cmfb.md).

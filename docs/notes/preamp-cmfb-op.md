# Preamp: output common mode undefined in a plain operating point

**Symptom.** In the whole circuit, which starts from a plain `.op` (no `.ic`, no nodeset), the
preamp's output common mode landed at 1.166 V against vcm = 0.9 V, with cmc at 0.484 V. The block
bench had hidden it: it tied cmc through 1e3 H to the SC CMFB's DC equivalent, reaching inside the
cell.

**Cause.** In an operating point the capacitors of the SC CMFB are open: cmc is held only by a
pseudo-resistor to vbref, so the sinks' gates sit at the replica's guess and the output common mode
is wherever the high-impedance output nodes balance the top sources against the sinks (a 1% current
error moves it by hundreds of mV). Once the phases run, C_S refreshes C_C by a third per 4 MHz cycle:
from 266 mV off, 1 us after the phases start (RST_N release) is not enough for 5 mV. A DC-defining
resistor on the outputs cannot help: it must be a few tens of kohm to hold 30 mV against the
replica's error and any mismatch of the 0.7 mA top sources.

**Fix.** Continuous-time CMFB: the C_C capacitors from the outputs to cmc stay (the fast path); a
slow degenerated transconductor (25 uS, long devices) compares the outputs' mid-point (2 x 280 kohm)
with vcm and integrates the error on cmc. It defines the common mode in the operating point, needs
no clock, kicks no charge into the outputs at the phase edges on which the modulator samples them,
and drops the replica, the 20 switches and the phase inverters (57 MOS instances to 38).
Result (benches/preamp.sp, real npx_bias): cm_op_err_mv 0.7 (tt), 3.1 (ss_cold), 2.7 (ss_hot), 0.8
(ff_cold); cm_settle_err_mv the same (with the 8 mV 2 MHz ripple on vcm). CMFB phase margin 61 to 84
deg. A first version (65 kohm degeneration, short devices) left 4.5 mV at ff_cold from the slow
loop's finite gain; a second (19 kohm) cut its phase margin to 36 deg: long devices did it.

**Superseded.** The SC CMFB is back as the main loop (first review, C3), with its operating point defined
in reset: docs/notes/preamp-sc-cmfb.md.

# Driver: error-amp gain too low for the loop gain at 2 MHz

**Failure.** With the zero at X the loop gain at 2 MHz was 31 to 37 dB (phase of i 1.3 to 2.6 deg, HD3 -40 to
-50 dBc): the gate node did not integrate at 2 MHz.

**Cause.** The amp's output resistance was 28 kohm: the native pair's r_o (nvt has L <= 0.9 um, gm/gds 22) and
short mirror loads; at ss_hot the mirror load was also in triode (gp comes within 0.29 V of vdda at 125 C).

**Fix.** The native on the output side is cascoded by an LVT device whose gate (cb) sits a small diode's V_GS
above the tail; the mirror is replaced by a current source of W/L 20 at L 4 (V_DSAT 0.13 V at 125 C) and the
amp is one-sided (no mirror pole). XCP/QP2 doubled so that gn follows gp about 1:1. Loop gain at 2 MHz now
about 40 to 45 dB at the idle state (the least), 50 to 60 dB at the peaks.

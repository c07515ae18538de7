# Preamp bench: transient failing at t = 0

**Symptom.** The bench transient stopped at its first step ("timestep too small", at node iba, then
xb.vbp, then others) at some corners and input amplitudes, not at others.

**Cause.** The operating-point servo of the SC CMFB was a 1e6 H inductor: at a 1e-16 s step its
companion resistance is 1e22 ohm against femtoampere branches (pseudo-resistors), and the matrix
became ill-conditioned; the undecoupled ib node (a current source into a diode) was the first to
fail.

**Fix.** Servo inductor of 1e3 H (still 6e8 ohm at 100 kHz) and a 1 pF MIM capacitor on ib inside
the cell (a bias node worth decoupling anyway). The transient also starts cleanly without any servo:
the cell alone settles its output CM within 1 us from the simulator's operating point.

**Superseded.** The bench has no servo any more: the continuous-time CMFB defines the operating
point (docs/notes/preamp-cmfb-op.md); the 1 pF on ib stays.
**Again.** With the SC CMFB back, the bench's small-signal runs stand in for the refresh with a VCVS and
1 kH inductors into cmc; the transients, with the inductors left in behind 1e15 ohm, stopped in their
first picoseconds (timestep too small) depending on which analyses had run before: the bench now uses the
SC CMFB's averaged model (a VCVS and 500 kohm, no inductor), and removes it for the transients.

# The phase logic's flops flipped in one time step, with clocks and inputs still

**Seen.** On a tree with the integrators' reset tied to vcm (docs/notes/startup-whole.md, failure 4), the
readout's 4 mm run at 0.8x drive at tt (benches/frontend.inc, 27 us) was refused: "phase A is not periodic:
cycle 70 lasts 499.9 ns". The same run to 18.8 us with every node saved (scratch, 2026-12-22): 6.4 ns after the
CLK8 edge at 18751 ns, with CLK8, the flops' clock lines and RST_N all still, one time step of 0.70 ns
(18756.74 to 18757.44 ns) took the masters of five npx_dffr flops (the reset synchroniser's first, whose D is
vdda, the quarter counter's q1, lock and two more) from 1.8 V to 0.07 V and their slaves with them. lock fell,
rsti rose again and P skipped a count. The eleven other runs of the drive step at the four corners on that
tree read.

**Cause.** Numerical: a latch regenerates in tens of picoseconds, so with a step of 0.7 ns its other state is
also a solution of the trapezoidal step's equations, and Newton can land there. The truncation-error control
did not reject the step: a flop node holds a few femtocoulombs, under ngspice's charge tolerance (chgtol,
1e-14 C by default), so its change does not count. Silicon has no time step; the flops' inputs did not move.

**Fix tried, not landed.** The same run to 19 us with `.option chgtol=1e-15` (scratch, 2026-12-22): no
flip, lock held; 115,349 Newton iterations and 301 s against 76,494 and 221 s without it (1.5 and 1.36 times),
which would take CI from about 65 to about 90 minutes. It changes every whole-circuit trajectory, so every
reading must be run again with it; that, and the reset change it guards, wait for a CI run of their own
(signoff/pending: held_startup).

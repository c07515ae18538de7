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

**Fix.** benches/frontend.inc sets `.option chgtol=1e-15`; the trim bench still replaces it with 1e-13
(benches/difference_tolerance.inc), so its runs are not covered (signoff/pending: ci_tolerance). The same run to 19 us with it (scratch,
2026-12-22): no flip, lock held; 115,349 Newton iterations and 301 s against 76,494 and 221 s without it (1.5
and 1.36 times). In the clean-clone CI run of commit 7724936 every whole-circuit run read, the 0.8x run at tt
among them (-0.1992 FS at 4 mm). The clean-clone CI run of commit 7319c42 took 32 min 45 s (13,367 s of ngspice CPU) against 33 min 8 s
(13,910 s) for commit e84e2b5 without it, on the same machine.

**Met again, not mended.** In the clean-clone CI runs of commits cbe00f1, 542762e and aa6d881 (after the OTA's common-mode
mend had redrawn the mismatch samples) mismatch sample 3's trim run, at the trim bench's chgtol 1e-13, was
refused: "phase A is not periodic: cycle 25 lasts 376.0 ns". Listed (signoff/pending: trim_same_die,
trim_mismatch, ci_tolerance) until the trim bench runs at frontend.inc's 1e-15.

# The loop comparator decided the wrong way inside one coarse time step

**Seen.** In the first whole-circuit transients at tt (scratch runs under signoff's own .spiceinit), a quarter
of the loop comparator's decisions disagreed with the sign of integrator 2's output, with inputs as far apart
as 0.3 V. Integrator 2 then swung to 1.2 V (its model swing is 0.2 V), and single sinc3/32 readings differed
from the bitstream's mean by up to 0.1 FS. The comparator alone, strobed by a bench source, decided every case
right, and so did the first cut's own bench.

**Cause.** The strobe was phase B, made inside the clock generator, so no source breakpoint lay near it.
ngspice took a 0.2 to 0.5 ns step across the whole evaluation and regeneration (a time constant of a few ps);
within that step Newton settled the latch in the other state, and the step passed the truncation-error test
(tighter chgtol and gear integration did not stop it).

**Fix.** The loop comparator now evaluates from the falling edge of CLK8 in QB (cmpclk = !CLK8 . QB):
integrator 2 has been still since QA ended, D is ready 62 ns before the QA that uses it, and the decision
follows an edge of the bench's clock source, where ngspice's step control starts again from small steps. The
phase aligner's comparator was already strobed that way.

**Still seen, and the second fix.** Strobed at CLK8's falling edge, one decision in sixteen still went wrong: x
and y rang against each other from step to step (0.86/0.84, 0.81/0.86, 0.88/0.80, ...), the trapezoidal rule's
answer to a regenerating mode whose time constant (a few ps) is far below the step (0.05 to 0.2 ns). A
comparator-only deck whose strobe carries no source breakpoint reproduced it: 6 wrong decisions in 10 with
inputs 0.5 to 20 mV apart. 100 fF MIM capacitors on x and y slow the latch to about 0.1 ns, and the same deck
then gives 0 wrong in 10.

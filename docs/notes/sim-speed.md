# A whole-circuit transient takes about 7 minutes, not 90 s

**Seen.** One 27 us transient of npx_afe with the sensor (about 1,000 transistors, of which about 350 in the
kit's standard cells) takes 6 to 8 minutes on this machine at tt (ngspice 45, one thread, KLU) with eight
such runs side by side, against the issue's aim of about 90 s. ngspice's own counts for one run (scratch
deck "ref" of 2026-12-21: no target, tt, CLK8 from benches/clk8.inc): 18,130 accepted time points and
114,211 Newton iterations in 27 us, 408 s.

**Cause.** Each iteration evaluates every BSIM4 device (about 3 us a device). The time points cluster at the
CLK8 edges and at the phases' delayed edges (20 to 30 points an edge, where the flops, the phases and 100
switches move together), and the step must grow back by doubling after each one. npx_clkgen alone, with no
analog load, takes 30,563 points in 54 us (scratch deck P1).

**What was tried.**
- Kit delay gates (28 of them) in the phase generator: replaced by four RC sections; the generator alone went
  from 7.7 s to 3.0 s of transient per microsecond.
- The aligner's comparator strobed every quarter: now only until lock (a third fewer time points).
- A step ceiling of 20 ns or 40 ns: the number of Newton iterations stayed within 3% (scratch decks G, H, K:
  26,000 iterations for 6 us each); the ceiling stays at 5 ns, which also keeps the trapezoidal rule's phase
  error on the coils' 2 MHz below 0.03%.
- trtol = 20: fewer points, and flops resolving the wrong way; not used.
- A smooth CLK8 with no breakpoints: 2.4 times fewer points in npx_clkgen alone, and in the whole circuit a
  flop's latches landed on their metastable point within 2 us (clkgen-hold-margin.md); not used.
- Gear integration: 40% more iterations, and slips; not used.
- The delay gates that had been added for hold margin (twelve cells) are gone: the slips they were meant to
  stop were time steps across clock edges (clkgen-hold-margin.md).
- Fewer transients: the readout bench runs four (the plate-loss case has its own two-run bench at tt), the
  drift bench four (-40 and 125 C), and trimsearch none (the trim bench is its check).

**State.** The sign-off runs about 80 whole-circuit transients, most of them in the trim bench (four transients at
each of four corners and in five mismatch samples). The clean-clone CI run of commit 41027e0 took 84 min 41 s on 8
cores (README), against the 30-minute aim.

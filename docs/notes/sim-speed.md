# A whole-circuit transient takes about 7 minutes, not 90 s

**Seen.** One 27 us transient of npx_afe with the sensor (1,100 transistors, of which about 450 in the kit's
standard cells) takes 6 to 9 minutes on this machine at tt (ngspice 45, one thread, KLU), against the issue's
aim of about 90 s. ngspice's own counts for an 8 us run: 4,763 accepted and 1,119 rejected time points,
33,876 Newton iterations, 3.6 ms of device evaluation per iteration (128 s of matrix load in 153 s).

**Cause.** Each iteration evaluates every BSIM4 device (about 3 us a device); the time points cluster at the
CLK8 edges (30 to 50 points an edge, where the flops, the phases and 100 switches move together), and the step
ceiling of 5 ns adds 200 points a microsecond where nothing moves.

**What was tried.**
- Kit delay gates (28 of them) in the phase generator: replaced by four RC sections; the generator alone went
  from 7.7 s to 3.0 s of transient per microsecond.
- The aligner's comparator strobed every quarter: now only until lock (a third fewer time points).
- A step ceiling of 20 ns, and trtol = 20: both halve the time, and both let flops and latches resolve the
  wrong way inside one step (counter and polarity slips, see clkgen-hold-margin.md); not used.
- Gear integration: no slip in one 27 us run, but 40% slower than the trapezoidal rule with the hold margins.

**State.** The benches keep the 5 ns ceiling and the default tolerances. The full sign-off runs about 80
whole-circuit transients; its wall time is recorded in the README from the CI run.

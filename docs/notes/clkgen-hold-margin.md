# The quarter counter lost a count now and then

**Seen.** After the polarity fix (clkgen-polarity-glitch.md), whole-circuit transients at tt still went wrong
once in 10 to 20 us: in one run q1 stayed high across the edge from q = 3 to q = 0, so P (and every sign the
modulator takes from it) was inverted from then on, the loop's feedback turned positive and both integrators
ran to the rails. benches/bitstream.py now refuses such a run (phase A not periodic, or P not alternating).

**First fix, not enough.** Read as a hold race (q1's next state is q1 ^ q0, and q0 moves 0.35 ns after the
same edge), two delay gates were put on every flop-to-flop path. A run with the 1 ns CLK8 edge drawn as a
20-piece PWL (so that every edge carried breakpoints) was twice as slow, and a run with a 0.1 ns PULSE edge
still slipped.

**Cause.** In the npx_clkgen-alone bench (27 us, q0 and q1 read at every mid-period), the slip was a q0 flop
that did not toggle although its D had been still for 125 ns: one time step of 0.22 ns had crossed the whole
0.1 ns CLK8 edge, because ngspice had not set the breakpoint at the edge's end (the PULSE source's corners
are worked out modulo the period, and at late periods the corner can be missed). The trapezoidal rule's
current memory (the step-to-step ringing of the latches' nodes, +-5 to 40 mV, was plain in the trace) then
let the flop's latches settle in their old state. Nothing in the circuit: silicon has no time step.

**Fix.** CLK8 in benches/frontend.inc is a smooth wave with 0.5 ns edges, vdd/2 (1 + tanh(88 sin(w t))),
with no breakpoints, so the step across each edge is set by the truncation error of the nodes it moves; and
the whole-circuit benches damp the trapezoidal rule a little (.option xmu = 0.4). The delay gates are gone
(clock-to-Q alone covers the kit flop's hold time). Runs of the npx_clkgen-alone bench (scratch decks, not
committed): 0.1 ns PULSE edge, pure trapezoidal: 1 slip in 199 periods; smooth 0.2 ns edge, pure
trapezoidal: 201 slips in 199 periods; smooth 0.2 ns edge, xmu 0.4: 1 slip; smooth 0.5 ns edge, xmu 0.4: no
slip in 199 + 783 periods; smooth 1 ns edge, xmu 0.4: no slip in 783 periods; Gear integration: 100 and 144
slips in 783 periods. The smooth edge also takes 2.4 times fewer time points than the PULSE edge.

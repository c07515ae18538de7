# The quarter counter lost a count now and then

**Seen.** After the polarity fix (clkgen-polarity-glitch.md), whole-circuit transients at tt still went wrong
once in 10 to 20 us: in one run q1 stayed high across the edge from q = 3 to q = 0, so P (and every sign the
modulator takes from it) was inverted from then on, the loop's feedback turned positive and both integrators
ran to the rails. Gear integration and trapezoidal damping (xmu = 0.3) failed the same way.

**Cause.** A hold race in the simulation: q1's next state is q1 ^ q0, and q0 changes 0.35 ns (its clock-to-Q)
after the same clock edge. ngspice's step across a clock edge can be as long as that, and within one step the
flop captured the new D rather than the old one. Silicon would hold it (the cell's hold time is below its
clock-to-Q), but the sign-off is a simulation.

**Fix.** Two delay gates (about 1 ns at tt, 0.6 ns at ff_cold) between every flop output and any flop's D
input that it feeds, in the synchroniser, the aligner and the counter, so that D moves about 1.3 ns after
the edge.

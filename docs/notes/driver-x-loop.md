# Driver: X-loop phase margin

**Failure (first cut).** The loop that holds X (error amp -> gp, floating pair -> gn -> replicas -> X) had 1 to 5
deg of phase margin at +-1.2 mA output at tt, ss_cold and ff_cold (xloop_pm_deg), 22 deg at ss_hot.

**Cause.** A type-2 loop whose zero was an RC on the gate node (860 ohm + 5 pF): the pole of that resistor with
the 1.7 pF of output gates (109 MHz) sat at the crossover, and the crossover moved 7x with the replicas' gm over
the class-AB cycle (replicas idling at 3.3 uA, deep weak inversion).

**Fix (second cut).** Common-gate at X was rejected: X held by followers is a current mirror into the output
gates, whose pole (gm/C_gate, about 10 MHz at idle) lags 10 deg at 2 MHz and moves with the current. A buffer on
the gate nodes needs about 2 mS (over 100 uA) to beat 1 pF at 300 MHz. Kept the voltage loop and moved the zero:
the gate node integrates on the output gates alone (PMOS outputs at L 0.35, 0.6 pF), X integrates on 2.5 pF
through 3.9 kohm (zero 16 MHz, pole with X's own 0.2 pF near 200 MHz). Replicas idle at 10 uA (gm moves 3x, not
7x). PM 47.6 to 49.3 deg over the 1.2x swing at every corner; no ringing (ring_mv 1.9 to 3.0 mV).

**Third cut.** Narrower outputs (driver-class-ab.md), shorter composite cascodes and 5 pF between gp and gn:
PM 49.0 to 54.0 deg over the five states at every corner, crossover 41 to 106 MHz, ring_mv about 2 mV.

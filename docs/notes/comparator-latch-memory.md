# Comparator: SR latch on x/y made 1 mV decisions follow the previous one

**Seen.** With a NAND SR latch driven straight from the StrongARM nodes x and y, and the inputs fed
through 10 kohm, every +-1 mV decision at tt returned the previous decision; only the +-0.6 V decisions
switched the output.

**Cause.** A NAND input's load depends on the state of the gate's other input (the latch's other output),
so x and y were loaded unequally, by the latch's memory. In the first 200 ps of evaluation the unequal
regeneration also kicked back unequally through the input pair's Cgd: 5.6 mV of differential error through
the 10 kohm sources, the wrong way, against a 1 mV input.

**Fix.** One small inverter on each of x and y (the same load whatever the latch holds) and a NOR SR latch
on the inverters. All decisions right at every corner; the slowest, 1 mV at 0.6 V common mode at ss_cold,
takes 4.0 ns.

# The polarity flip-flop lost a toggle now and then

**Seen.** In whole-circuit transients at tt (scratch runs under signoff's .spiceinit), some readings crept by
0.04 FS along the sliding sinc3 window (no target with C_FT: -0.112 to -0.150), while the preamp's output at
the sampling instants and v_R at the peaks stayed constant to 0.1%. Saving P showed it: at cycles 58 and 66 of
one run, P failed to alternate for one cycle; the DAC and C_CTR charges of that cycle took the wrong sign, and
the loop carried the extra charge into every window that held it.

**Cause.** P came from a flip-flop clocked by the complement of phase A (so that it changed in the gap after
phase A fell). That clock is an internal node, far from any source breakpoint, and ngspice now and then crossed
the flip-flop's regeneration in one coarse step and left it in its old state, as it did with the loop
comparator (comparator-strobe-timestep.md).

**Fix.** Three copies of P, each from a flip-flop clocked by a CLK8 edge, and each changing while the phases it
gates are low: ppb = !q1 (even edges, gates phase B), ppa = registered q1 ^ q0 (odd edges, gates phase A), and
the choppers' pr taken from ppa at CLK8's falling edge in mid-QA (the transfer re-settles in the 62 ns left).

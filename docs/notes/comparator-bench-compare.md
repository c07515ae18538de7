# Comparator bench: "correct" read 0 with every decision right

**Seen.** The bench printed correct = 0 while each output level, printed one by one, matched the input's
sign.

**Cause.** Two ngspice control-language traps: vector(8) is 0, 1, ..., 7 rather than zeros, and in `let`
the character > is not a comparison (`let de = ve > vh` copies ve).

**Fix.** `let want = 0*vector(8)`, and the comparison operator `gt`.

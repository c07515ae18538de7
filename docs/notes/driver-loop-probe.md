# Driver: the X-loop probe moved out of the cell

**Failure.** npx_driver carried `vlg`, a 0 V source in series with the error amp's X input (XA2's gate), so that
benches/driver.sp could inject the loop-gain test voltage there. A test source inside a product cell vanishes
from an extracted netlist (first review, C5), so the row driver_loop_pm could not be measured on the drawn cell.

**Cause.** The loop X -> error amp -> gp/gn -> replicas -> dummy load -> X has no node where a bench could break
it from outside: every node of the loop is inside the cell.

**Fix.** `vlg` is gone and XA2's gate is x itself. The bench cuts the loop at gp, the error amp's only output,
and measures its two halves with the loop closed, by two injections from outside: (1) AC at xref, the amp's
reference input, through 1 uF (switched in for that run only), gives A = v(x)/v(gp), the path gp -> gn ->
replicas -> dummy load -> X with every real load; (2) AC current into X gives B = v(gp)/v(x), the path X ->
error amp -> gp with gp's real load. T = -A B is the loop gain broken at XA2's gate, the old probe's definition.

**Check.** On the cell as it was (with `vlg`), scratch runs at tt over the five class-AB states (ixo = 0,
+-29.9 uA, +-59.9 uA), 2026-12-21: the series probe gave 53.5, 53.6, 50.8, 52.6, 50.4 deg; the two-injection
method 52.7, 52.6, 49.8, 51.5, 49.4 deg (0.8 to 1.1 deg lower, so it does not flatter the loop). A first
try, AC at xref alone with L = v(x)/(v(xref) - v(x)), read 3.1 to 4.5 deg low (the pair's common-mode path at
the 58 to 82 MHz crossover) and was dropped. New cell, driver bench, 2026-12-21: xloop_pm_deg 49.0 (tt), 47.2
(ss_cold), 52.2 (ss_hot), 47.4 (ff_cold).

# Preamp: compression at 1.62 V

**Symptom.** Compression at 0.3 V differential output peak: 1.45% at ss_hot (budget 0.3%, aim 0.1%),
then 0.23% and 0.15% after the first fixes.

**Cause.** At 1.62 V the stack top resistor, top source, PMOS cascode, 0.15 V of swing, NMOS cascode,
sink and bottom resistor leaves about 0.3 V of margin in all. The cascode gates came from plain
diodes whose voltages drifted with corner and temperature in a way unlike the degeneration drops:
at ss_hot the fold nodes sat 0.49 V below vdd and the PMOS cascodes went into triode on the positive
output peak; the residual 0.1% was the cascode's V_SD margin at that peak.

**Fix.** Cascode gates from copies stacked on resistors of the same material as the degeneration
(fold nodes at vdd - I_b R_y, sink drains at I_b R_z), so both track resistor corner and current;
PMOS cascodes 400/0.5 (V_DSAT 0.08 V); top degeneration 0.12 V instead of 0.2 V.
Compression 0.016% (ff_cold) to 0.077% (ss_cold).

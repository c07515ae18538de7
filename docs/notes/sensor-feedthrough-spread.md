# The sensor's feedthrough sat at one pick-up end, where it all but cancelled

**Seen.** With C_FT = 9.5 pF from prip to pup the no-target reading moved by only 0.0001 FS at tt (100 pF:
0.0012 FS), and the trim array was never exercised: the committed code was 0 and trimsearch ran no circuit
(review C7; signoff/pending: feedthrough_small).

**Cause.** The two spirals overlap along their whole length, so the coupling is spread along both windings. At
prip's end the pick-up's own voltage follows the primary's (k12 = 0.89), and a capacitor there carries little
current; the coupling that moves the reading is the part that lands at the far end of the pick-up.

**Fix.** sensor/gen_sensor.py spreads C_FT over both windings: with linear potentials along each coil, turn i
over turn i, and the charge at fraction x of the pick-up reaching its ends in shares (1 - x) and x, the lumped
equivalent is C/3 prip-pup and vcmc-pun, C/6 prip-pun and vcmc-pup, -C/6 across each coil (an LCR meter between
the coils still reads C; tests/test_sensor.py checks both). trimsearch (`signoff sim signoff/nowprox.toml
trimsearch --corner tt`, 2026-12-21, whole-circuit runs through the netlist) reads, with no target: -0.30023
without C_FT at code 0, -0.27432 with it at code -15, -0.32516 at +15. One step is -0.169% FS, the feedthrough
moves the reading by +0.049% FS at code 0 (0.29 steps), and the procedure gives code 0 for the sensor's 9.5 pF;
the datasheet's table (docs/trimtable.py, from that run) changes to code +1 above 16.5 pF. The effect is now
five times the old one but still under half a step: the two ends' couplings (C/3 at pup, C/6 at pun) oppose.

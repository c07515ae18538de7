# Integrator 1's choppers at w = 24: the modulator lost its input

**Failure.** With integrator 1's eight chopper switches widened from w = 6 to w = 24 (the OTA track: less
R_on in series with the OTA's inputs for its noise at ss_hot, and faster transfers in the ota bench), the whole
circuit read 0.0001 at 1 mm at tt in the clean-clone CI run of commit bcf70bc (2026-12-21, stopped once seen),
against 0.296 before: the bitstream ran an idle pattern (1001 1001 ...) from lock on, and the trim bench's
no-target reading moved from -0.296 to -0.497. Short runs at tt (12 us, plate at 1 mm, bit mean over 36 cycles
after lock; scratch trees of 2026-12-21): the OTA track's own tip (old npx_clkgen, w = 24) 0.000; the merged
tree 0.000; the merged tree with the former npx_ota 0.000; the merged tree with w = 6 0.278. The OTA track's
whole-circuit check at ss_cold had read -0.031 and -0.028 at 4 mm (1.0x and 0.8x), near the -0.036 of the circuit
before, so a dead modulator passed for a working one there.

**Cause.** The chopper width alone (the OTA, the phase logic and the rest as merged read correctly with w = 6).
Not traced further; the suspect is pr and prn, a flip-flop's output and one inv_1, driving four times the gate
load: slower, skewed edges leave the straight and crossed switches on together, which shorts the OTA's inputs
and outputs across the integrating capacitors once a cycle.

**Fix.** Back to w = 6. The OTA's input noise at ss_hot and its settling go back to what the narrow choppers give
(signoff/pending: ota_noise, ota_settling). A wider chopper needs its own drivers for pr and prn (and a check of
the readings, not of one reading near zero). Lesson for the benches: a whole-circuit check must show the span (a
1 mm and a 4 mm run), not one reading, which a dead loop can match.

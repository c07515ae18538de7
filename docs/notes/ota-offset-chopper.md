# Integrator 1's offset after chopping: 0.149% FS against 0.1

*Reverted: the choppers are back at w = 6 since the whole circuit read 0 with them at w = 24
(docs/notes/ota-chopper-width.md); the figures below are the w = 24 runs of the OTA track. The 300 uA tail and
the 77/2 loads stay. What the clean-clone CI run of the tree with w = 6 gives stands in signoff/pending and the
README.*

**Seen.** The offset bench (integrator 1 with the phase logic, every input at zero, five mismatch samples at
tt) read 0.133, 0.087, 0.091, 0.149 and 0.0005% FS with the choppers at w = 6.

**Cause (as far as traced).** Not the choppers' charge injection, which grows with their width: the residual
fell as they widened. With w = 24 it roughly follows the OTA's own offset from sample to sample (the sample with the
largest V_os, 1.44 mV, has the largest residual, the one with 42 uV the smallest), roughly a fixed fraction
(1.5 to 4%) of the unchopped error; a guess, not checked: the part that the choppers' on-resistance does not let
alternate cleanly. Not traced further.

**Fix.** Choppers w = 24 (taken for the noise at ss_hot, docs/notes/ota-noise-chopper.md), with the tail at
300 uA. `signoff sim signoff/nowprox.toml offset --corner tt --samples 5`, 2026-12-21: 0.0422, 0.0298,
0.0227, 0.0452, 0.0036% FS (OTA V_os 871, 976, 553, 1437, 42 uV). A scratch run with w = 18 and the 250 uA tail
gave 0.071 at worst.

# Integrator 1's OTA noise at ss_hot: 9.24 nV/rtHz against 8, with the choppers in series

*Reverted: the choppers are back at w = 6 since the whole circuit read 0 with them at w = 24
(docs/notes/ota-chopper-width.md); the figures below are the w = 24 runs of the OTA track. The 300 uA tail and
the 77/2 loads stay. What the clean-clone CI run of the tree with w = 6 gives stands in signoff/pending and the
README.*

**Seen.** benches/ota.sp (.noise of integrator 1's OTA in its integrator, referred to the OTA's input at 1 MHz)
read 9.24 nV/rtHz at ss_hot (7.73 ss_cold, 6.50 tt) against 8.

**Cause.** The input chopper's two closed switches (w = 6) sit in series with the OTA's inputs; their thermal
noise adds to the pair's. With everything else as committed, chopper w = 6 and w = 18 gave 9.28 and 8.22
nV/rtHz at ss_hot (scratch copies of the tree, same bench, 2026-12-21): about 58 (nV/rtHz)^2 from the OTA and
28 (nV/rtHz)^2 x (6 / w) from the choppers. Wider choppers alone reach 8.07 at w = 24; the OTA's own share has
to fall as well.

**Fix.** Choppers w = 24 (input and output), tail 250 to 300 uA (loads 77/2 um, 1.2x, so that VSG(m3) and stage
2's current stay): 7.69 nV/rtHz at ss_hot, 5.82 at ss_cold, 5.64 at tt, 4.22 at ff_cold; integrator 1's supply
0.63 mA at tt (row 0.7). Offset: the wider choppers did not raise integrator 1's offset charge (offset bench,
tt, five samples, docs/notes/ota-offset-chopper.md).

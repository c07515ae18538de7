# C_S tracked a level-dependent fraction of the preamp output at ss_cold

**Seen.** Row drive_step read 1.34% of span at ss_cold (limit 1%; tt 0.41): at 1.2x drive the 4 mm reading
moved by -0.0059 FS (review C8).

**Cause.** C_S (3 pF) tracks the preamp output through its input switch and its top-plate switch in series.
At ss, 1.62 V and -40 C both LVT transmission gates of w = 4 sit near their dead zone, 2.9 kohm each near
vdd/2, so R_on C was about 17 ns: the held charge was 94.2% of the preamp output at the sampling instant at
1.0x drive, 94.6% at 1.2x. R_on falls as the level leaves mid-rail, so the held fraction grows with the drive:
+0.38% at 1.2x, and r = c - u moves by u x 0.38%, about 0.005 FS.

**Fix.** The C_S input and top-plate switches go from w = 4 to 12; C_CTR's (2.8 pF) follow to 12 and C_REF's
(1 pF) from 1.5 to 4.5, so that all three keep about the same R_on C lag. Bench of the sampling path (scratch
deck int1/sampling.sp, `signoff sim` at ss_cold on 2026-12-21: npx_preamp with npx_bias as the source, its own
output impedance, a 2 MHz pick-up emf of 22.7 mV and 27.2 mV peak, C_S tracking in QA and opening at the emf's
peak; held charge / C_S over the ideal 8 x emf):

| C_S switches w | held at 1.0x | held at 1.2x | change |
|---|---|---|---|
| 4  | 90.24% | 90.58% | +0.377% |
| 8  | 94.30% | 94.40% | +0.107% |
| 12 | 95.19% | 95.24% | +0.059% |
| 16 | 95.61% | 95.64% | +0.038% |

The remainder at w = 12 and 16 is mostly the preamp's own level dependence. w = 12 keeps the switches' junction
load on the preamp small (the wider top-plate switch's charge injection lands on vcm's level, and P chops it).
Committed bench benches/sampling.sp (w = 12; `signoff sim` at ss_cold and tt, 2026-12-21): held 95.266% and
95.321% at ss_cold (change 0.057%), 96.776% and 96.749% at tt (0.028%). Whole circuit (`signoff sim
signoff/nowprox.toml readout --corner ss_cold`, 2026-12-21, track switches at 12 and 4.5, transfer switches still
at 4 and 1.5, integrator 2 without its output load, the sensor's C_FT still at prip-pup only): 4 mm readings
-0.03351 (1.0x), -0.03046 (0.8x), -0.03613 (1.2x), span 44.44% FS: drive_step 0.687% of span; integrator 1's
swing 0.40 V.

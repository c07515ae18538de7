# OTA stage 1: local common-mode loop at 38 deg in integrator 1

**Seen.** On npx_int1 itself (benches/ota.sp, row ota_cm1_pm) stage 1's local common-mode loop of npx_ota read
38.1 deg at ss_cold, 38.2 at ff_cold, 45.5 at ss_hot and 47.5 at tt, against 45. Its loop gain (scratch copy of
the bench writing T(f), ss_cold, 2026-12-21) is 48 dB flat to 100 kHz, a pole pair near 300 kHz turns the phase
by about -245 deg, and the crossover (2.45 MHz) falls where Ccm's zero is only starting to bring it back.

**Cause.** The loop runs from stage 1's outputs through the 2 x 500 kohm sense and Ccm (2 x 200 fF) to the loads'
gates and back through the loads' gm. The loads (96/3 um each) put about 3.3 pF of gate on cm1: the sense
node's pole sat at 170 kHz, next to stage 1's output pole, and above Ccm's zero the divider
Ccm / (Ccm + C_gate) was only 0.11.

**Fix.** Loads 64/2 um (same W/L, so about the same current, gm/ID and noise share; 0.44x the gate area):
1.5 pF on cm1, the divider 0.21 and the sense pole twice as high. Rejected: a 3x larger Ccm (600 fF a side)
reached 122 deg but loads stage 1's outputs for the differential signal (cm1 is their AC midpoint) and took
integrator 1's margin from 68 to 62 deg where combined with a shorter Miller resistor.
Runs (`signoff sim signoff/nowprox.toml ota`, scratch copy of the tree, 2026-12-21), cm1_pm_deg:
74.7 ss_cold, 79.5 ss_hot, 75.3 tt, 62.6 ff_cold; the other rows moved little (pm_deg 89.6 / 79.4 / 81.3 / 78.4,
int2_pm_deg 60.8 / 81.7 / 78.5 / 72.7, noise_nv 7.78 / 9.29 / 6.55 / 4.76, dc_gain_db 79.7 at tt).

With the tail later raised to 300 uA and the loads to 77/2 um (docs/notes/ota-noise-chopper.md), Rz 0.69/3.5 um
and the choppers at w = 24 (benches/ota.sp, worktree, 2026-12-21): cm1_pm_deg 62.5 ss_cold, 69.7 ss_hot, 68.8
tt, 52.7 ff_cold. The choppers then went back to w = 6 (docs/notes/ota-chopper-width.md); the clean-clone CI
run of that tree gives the figures that stand.

# Noise: C_DRV's coil lag and the sampling instants (plate loss at ss_hot)

*Built on the branch h2-noise of this repository (commits 6b1d183 to 5c37ffd), not merged into main: with CLK8
fixed against the carrier, C_DRV's lag costs the plate-loss row at ss_hot or ff_cold (docs/notes/noise-cdrv-timing.md).
Main carries no C_DRV.*

**Failure.** With C_DRV (266 pF at drv, docs/notes/noise-ceiling.md, attempt 4) the coil current lags -v(car)
by 35.8 deg at tt, and by 28.0 (ff_cold) to 44.2 deg (ss_hot) over the corners (noise bench, coil_lag_deg, commit
6b1d183, 2026-12-21; the driver bench gives the same within 0.2 deg). With CLK8 moved by the tt lag alone (first
edge at 50.5 ns in place of 1 ns; a scratch copy of benches/clk8.py and frontend.inc), the phase aligner locked
and every sampling instant sat at its peak or zero crossing at tt (align bench at tt: wrong_samples 0,
phase_spread_ns 0.515, lock_ns 846), and the readout at tt read 0.28711 at 1 mm, -0.20978 at 4 mm, span
49.69% (power 6.745 mW). But at ss_hot the plate-loss shift came to 0.403% FS against the row's 0.4 (1 mm
reading 0.48334, with the plate's resistance doubled 0.48737; readout runs 1mm and 1mm_rp2 at ss_hot).

**Cause.** C_DRV's lag goes as C_DRV (R_S + coil): MIM and res_high_po both run high at ss_hot, and the lag
8.4 deg beyond tt's puts every sample 8.4 deg early against the coil current. The pick-up is sampled off its
zero crossing by that plus the preamp's own lag, so the plate's loss term leaks in (it was 0.275% FS at ss_hot
with CLK8 on the current, clean-clone CI). A CLK8 fixed against the carrier does not follow a lag that moves
with process and temperature; the readings move with it (about 0.003 FS per degree at 1 mm: ss_hot's 1 mm
reading 0.48334 with the first edge at 50.5 ns, 0.47028 at 56 ns).

**Tried: a CLK8 offset.** CLK8's first edge at 56 ns: the tt lag plus 4 deg, which centres the sampling error over the
corners (ss_hot +4.4 deg, ff_cold -11.8 deg, ss_cold +2.2 deg against the coil current's zero crossings, from
the noise bench's lags). Plate-loss shift at ss_hot 0.287% FS (0.47028 and 0.47314; readout runs 1mm and
1mm_rp2 at ss_hot, scratch copy with the first edge at 56 ns, 2026-12-21). Align at tt with it: no sampling
instant off its peak, sign or zero crossing (80 checked), phase spread 0.562 ns, lock within 851.6 ns. But at ff_cold the same offset gives 0.592% FS
(1 mm 0.03052, plate's resistance doubled 0.02460; runs 1mm and 1mm_rp2 at ff_cold, first edge at 56 ns): against
0.000 with CLK8 on the current (CI, without C_DRV) that is about 0.05% FS per degree of sampling error there,
and about 0.02 per degree at ss_hot (0.403 to 0.287 for 4 deg), so no fixed offset holds both
corners under 0.4 with margin (50.5 ns: ss_hot 0.403; 56 ns: ff_cold 0.592). With C_DRV at 266 pF the
plate-loss row needs the sampling to follow the lag. The fix is a delay that tracks C_DRV R_S: the
sampling phases delayed on chip by an RC of the same res_high_po and cap_mim_m3_1 (npx_clkgen), with CLK8 back
on the carrier, or a feed-forward lead in the driver from car into X through MIM, whose angle goes as
C R_B (Gm follows 1/R_B) like C_DRV R_S and would hold the coil current's phase and amplitude to the driver's at
every corner (it would also bring back the carrier source's noise, about 2.5 uV in band, which C_DRV now cuts).

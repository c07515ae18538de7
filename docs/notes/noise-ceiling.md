# Noise: the SNR ceiling of the pick-up path (review C1)

**Failure.** benches/noise.sp (the pick-up path as the whole circuit has it: npx_bias, npx_driver, the sensor at
4 mm, npx_preamp, C_S in track, carrier through 50 ohm, VCMC's 10 nF) puts the SNR ceiling for a -10.5 dBFS
tone at 51.7 dB at tt with the driver as it was (run of 2026-12-21), against the project row of 75 dB.

**Cause.** The sampler folds every density at f_k = (2k+1) x 2 MHz into the 1 kHz band. The driver's
coil-current noise (about 0.2 nA/rtHz, flat to some 50 MHz) reaches the sampler as 2 pi f M G i_n: the
density there peaks at 18 to 50 MHz (290 to 430 nV/rtHz) and the alias sum runs to about 200 MHz. 98% of the
in-band power is the driver's (tt): the flip mirror XF1/XF2 (44% after the bias fix), the composites (19%),
the error amp's tail, load and sinks at gp/gn (XB2, XL1, XB3, XPB1: 21%), the error amp pair and the
replicas. The same coil-current noise also reaches the reference side: C_CTR (2.79 pF, about C_S) samples
R_S i_n once per cycle and the C_REF pairs twice, 13.8 uV in band at tt (refpath_uv), which a band limit
ahead of the sampler does not touch.

**What was done.** The driver's bias lines are filtered (docs/notes/driver-bias-line-filter.md): 51.7 ->
53.4 dB at tt. The bench at the four corners with that driver (commit ff56b66's deck, 2026-12-21): snr_ceiling_db 53.4
(tt), 61.7 (ss_cold), 57.2 (ss_hot), 50.8 (ff_cold); total in band 60.2, 21.4, 40.2, 80.5 uV against full
scale at the sampler of 133, 123, 138, 132 mV; driver share 98.4, 86.9, 95.8, 99.3%; the OTA term 6.2, 7.2,
7.3, 4.6 uV (the OTA copies' summing nodes first had no DC path and ff_cold's OTA term moved between runs; a
noiseless 1 nS across each C_I fixed it). Nothing else in the driver gives more than 1 to 2 dB at the same supply current: the noise
that is left is that of the signal path itself (flip mirror, composites), copied x20, and of the devices that
act on gp and gn directly.

**Levers outside the driver, prototyped** (scratch copies of this bench, tt, 2026-12-21, ideal R and C, the
driver with its bias filters; ceiling / coil-current or sampling lag at 2 MHz / what limits next):
- 270 pF at DRV (ahead of R_S): 68.9 dB; the coil current lags 36.5 deg and drops to 0.87 mA; then the
  OTA term (6.2 uV, 50% of the power) and kT/C (2.8 uV) limit.
- the same 270 pF at ff_cold (the worst corner; this bench as committed): 70.1 dB against 50.8 without it;
  the coil current lags about 32 deg and drops from 1.18 to 1.08 mA; driver 49%, OTA 34% of the power.
- 270 pF at DRV and 13 kohm ahead of each C_S input switch together (tt): 70.1 dB; the OTA term is then 66% of
  the power: with it at 2 uV the same circuit would reach about 74 dB.
- 610 pF at DRV: 66.3 dB; 61.8 deg, I0 0.57 mA (full scale at the sampler 76 mV: the loss of signal eats
  the gain).
- 13 kohm in series with each C_S input switch (first order, about 4 MHz with C_S): 63.8 dB, 26 deg of
  extra lag in the sampled pick-up; the reference path (13.8 uV) then limits.
- two RC sections (10 kohm, 3 pF, 10 kohm, C_S): 65.0 dB, 52 deg of extra lag; reference path again.
So 75 dB needs the coil-current noise cut ahead of both the pick-up and R_S (a capacitor at DRV with its lag
taken back by the timing, or a quieter driver), and the OTA term of integrator 1 brought from 6.2 uV to about
2 uV: at 75 dB the whole in-band budget at tt is 5.0 uV (FS 133 mV at the sampler).

**The bench's own traps.** The operating point of driver and preamp together fails gmin stepping here, and
ngspice's fallback, a transient op, ended in a false state: 0.4 mA DC in the coil with VCMC at 1.7 V at 10 us;
at 500 us, a state in which the preamp ran at a few uA at ss_cold (path gain 0.06). Nodesets on the preamp's
summing nodes (whose only DC path is the pseudo-resistors) and the coil's nodes let gmin stepping converge at
every corner; the post script refuses a run whose coil DC current, VCMC, path gain at 2 MHz (6 to 10) or
noise-run gain (against the ac run's) is off. KLU is not used (it breaks .noise).

## Attempt 4 (built, not merged): C_DRV, a capacitor at DRV, in the real circuit

*Built on the branch h2-noise of this repository (commits 6b1d183 to 5c37ffd), not merged into main: with CLK8
fixed against the carrier, C_DRV's lag costs the plate-loss row at ss_hot or ff_cold (docs/notes/noise-cdrv-timing.md).
Main carries no C_DRV.*


**What.** XCDRV in npx_afe: 27 units of 70 x 70 um cap_mim_m3_1 from drv to vssa, 266 pF at tt (132300 um2 of
MIM plate, about 0.15 mm2 with the array's spacing). The driver is a current source: C_DRV with
R_S and the coil is a pole near 3 MHz, so the coil-current noise at the alias frequencies falls as 1/f while R_S
still carries the whole coil current (the ratio holds). The driver's dummy load got C_DRV/20 (XCXL, 13.3 pF;
docs/notes/driver-dummy-load-cdrv.md). benches/noise.sp and benches/driver.sp carry a copy of XCDRV (the noise
post script refuses a run whose copy differs from npx_afe's). The band limit ahead of C_S (13 kohm, +1.2 dB in
the prototype) is not landed: its 26 deg lag is in the pick-up sample alone, where nothing takes it back (the
reference samples v_R directly), and the plate-loss row would pay for it.

**Noise bench, all four corners** (commit 6b1d183, 2026-12-21; before it: the clean-clone CI figures):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| snr_ceiling_db (without C_DRV) | 68.81 (51.6) | 67.79 (57.0) | 67.52 (54.2) | 69.81 (49.9) |
| total_uv | 8.92 | 8.54 | 9.57 | 8.49 |
| fs_mv (full scale at the sampler) | 116.5 | 99.2 | 107.7 | 124.4 |
| i0_ma (coil current, 2 MHz ac) | 0.875 | 0.669 | 0.682 | 1.111 |
| coil_lag_deg (behind -v(car)) | 35.76 | 41.98 | 44.18 | 27.99 |
| share: driver / OTA / kT/C / preamp (%) | 37.2 / 47.7 / 7.7 / 5.6 | 17.6 / 71.7 / 5.8 / 3.5 | 26.6 / 57.5 / 7.9 / 6.2 | 55.2 / 30.4 / 7.4 / 5.2 |
| ota_uv | 6.16 | 7.23 | 7.25 | 4.68 |
| refpath_uv | 2.62 | 1.96 | 2.92 | 2.36 |

Switches, sensor, carrier and bias together are under 2% at every corner. The sizes were chosen at tt with ideal
capacitors in scratch copies of this bench (2026-12-21): 270 pF 68.9 dB, 390 pF 68.25 dB (the coil current falls
to 0.75 mA and the loss of full scale eats the gain), 610 pF 66.3 dB; 266 pF of MIM gives 68.81 dB.

**Whole circuit** (scratch copies of benches/readout.sp with the runs named, align.sp, frontend.inc and clk8.py
with CLK8's first edge moved by the coil lag, 2026-12-21, commit 6b1d183; docs/notes/noise-cdrv-timing.md):
- tt, first edge at 50.5 ns: readings 0.28711 (1 mm), -0.20978 (4 mm), span 49.69% (clean-clone CI without
  C_DRV: 0.296, -0.201, 49.8); power 6.745 mW; DC state at t = 0: coil -0.511 uA, VCMC +0.335 mV; integrator 1's
  peak swing 0.296 V. Align at tt: lock within 846 ns in all four release quarters, phase spread 0.515 ns, no
  sampling instant off its peak, sign or zero crossing (80 checked).
- ff_cold, first edge at 50.5 ns: readings 0.04309 (1 mm), -0.55548 (4 mm), span 59.86% (CI without C_DRV:
  0.079, -0.512, 59.1); power 8.064 mW; coil -0.97 uA, VCMC +0.295 mV at t = 0. Both readings fall by about
  0.04 FS: the coil current there runs 7.8 deg ahead of a CLK8 set to tt's lag.
- plate loss: ss_hot 0.403% FS with the first edge at 50.5 ns, 0.287% FS at 56 ns; ff_cold 0.592% FS at 56 ns
  (row 0.4): with a CLK8 fixed against the carrier no offset holds both corners; C_DRV needs sampling that
  tracks its lag before this row is met at every corner (docs/notes/noise-cdrv-timing.md).

**What limits next** (tt figures from the same run): the OTA term of integrator 1 (6.2 uV, 48%; 72% at
ss_cold), then the driver (5.4 uV, 37%). The driver's remaining in-band power sits low: 48% in the 6 MHz band and
71% below 10 MHz, where a single pole at 3 MHz does little (the pick-up's 2 pi f M rises as fast as the pole
falls, so the density at the sampler is flat to the preamp's band: 67 nV/rtHz at 6 MHz, 56 at 10, 30 at 18 MHz).
Within the driver the flip mirror XF1/XF2 gives 55% of it, the composites' PMOS 14%, their natives 10%. With
the OTA term at its 2 uV budget the same circuit would reach about 71.2 dB at tt (arithmetic on this run's
terms, not a run), so
75 dB also needs the driver's term halved: a second pole on the coil current or a quieter flip mirror
(degeneration, at the cost of yb's headroom).

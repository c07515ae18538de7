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

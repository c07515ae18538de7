# Preamp: bandwidth spread over corners (lag and window)

**Symptom.** First cut, with npx_bias's currents (3.38 uA at ss_cold to 5.29 uA at ff_cold): lag at
2 MHz 7.8 (ff_cold) to 11.8 deg (ss_cold), a spread of 4.0 deg against 3; -3 dB frequency 11.5 to
19.2 MHz against the 10 to 15 MHz window.

**Cause.** f_c = beta gm1 / (2 pi C_L) needs an absolute reference, and the only one on chip is a
resistor: every bias gives gm1 as 1/R at best, and res_high_po is +-14% over corners (high at ss,
low at ff) and +0.05%/K, so f_c spreads 1.45:1 whatever the bias. A plain loop then lags
atan(2 MHz / f_c), and its -3 dB frequency is lifted 1.2 to 1.4 times by the coil's resonance with
C_IN, more at the fast corners: the window (1.5:1) cannot hold a 1.45:1 loop plus that lift, and the
lag spreads 4 deg around 10 deg. The first cut's Widlar also followed ib (to the power 0.3) and
starved ss_cold, where npx_bias gives 3.38 uA.

**Fix.** (1) Bias: the Widlar made self-biased (a copy of I_b fed back into its diode, ib a third
of it): I_b goes as T / R, follows ib to the power 0.1, so gm1 goes as 1/R only. (2) A lead that
scales like the lag: R_F (res_high_po) in series with each C_F puts a zero into the closed-loop
gain; the lag at 2 MHz is about 2 pi f (1/(2 pi f_c) - R_F C_F), both terms proportional to R, and
the -3 dB spread shrinks to 1.4:1. (3) C_IN and C_F tripled, so that R_F's noise (4kT R_F at the
output) costs 0.9 nV/rtHz at ss_hot only.

**Choice.** The window with the lead needs C_L of 19 pF of MOS capacitor per side (13.6 pF now): the
OTA must then deliver C_L x 2 pi f x 0.15 V per side, and compression at 0.3 V peak stays over 0.1%
at ss_cold even with 16 sink fingers (1.69 mA at tt against 1.6; docs/notes/preamp-compression-load.md). So the lag and its spread are kept (7.6 to 9.8 deg, spread 2.2 deg), f_3dB is 12.9 to
14.9 MHz at ss_hot, ss_cold and tt, and 18.0 MHz at ff_cold, over the window's edge. The window is
there for the noise bandwidth: noise_nv x sqrt(f3db_mhz) is 12.0 at ss_hot (the plan's 3.5 nV/rtHz
over 12 MHz is 12.1) and 8.8 at ff_cold, where the noise density is lowest (2.08 nV/rtHz).

# Integrator 1's transfer: 0.05% settling above 50 ns at the slow corners (traced, not met)

**Seen.** benches/ota.sp (a 0.25 V C_S transfer through npx_int1's own switches) read 73.3 ns at ss_cold and
67.3 ns at ss_hot against 50, where the loop crosses over at 36 and 30 MHz.

**Traced** (scratch copies of the bench writing the step response and the loop gain T(f), `signoff sim` at
ss_cold, 2026-12-21):
- T(f) of integrator 1's loop in QB falls at 20 dB/dec to 10 MHz, then stays within +5 to -5 dB from 17 to
  100 MHz (the phase comes back from -95 to -86 deg): the Miller resistor's zero lies below the crossover. Above
  it the OTA's gain levels out at gm1 (Rz - 1/gm5), and at ss_cold (gm1 high, 1/gm5 low) gm1 (Rz - 1/gm5) beta
  is near 1. The closed loop then has a slow pole next to that zero: the response overshoots by 2.4% at 235 ns
  and creeps back with a time constant of 8 to 10 ns.
- The start is not linear: when C_S's plates connect, the summing nodes jump (OTA input -0.16 V differential,
  the output first moves 0.13 V the wrong way) and the pair's whole tail current flows through Rz, which drives
  stage 1's outputs 0.3 V apart and stage 2 far off its operating point; the recovery adds to the overshoot
  (2 to 7% depending on Rz). nonlin_pct (the normalised difference from a 10x smaller step) reads 7 to 14%.
- The common-mode loops are not the tail: the outputs' common mode rises by up to 50 mV at the transfer and
  recovers over about 100 ns, far slower than the differential tail's 8 to 10 ns.
- The choppers' on-resistance (w = 6: 1.9 kohm at ss_cold) in series with the OTA's output and input added to
  the tail at ss_hot: w = 18 took ss_hot from 69 to 54 ns with everything else unchanged.

**Tried** (ss_cold / ss_hot, ns, same bench): Rz 0.69/2.5 um: 55 / 84 (PM 59 at ss_hot, under the locked 60);
0.69/2.0 and 0.69/1.5: 61 and 60 at ss_cold (PM 62 and 55); Rz to stage 1's cascode node instead (indirect
compensation): the common-mode loops lost their margin (1 to 3 deg), dropped; stage 2 1.2x wider: 62 at ss_cold.
No single Rz suits both slow corners, because 1/gm5 moves by about 1.5x between them.

**Fix (part).** Choppers w = 24, tail 300 uA (for noise, docs/notes/ota-noise-chopper.md) and Rz 0.69/3.5 um
(about 2 kohm): 64.7 ns at ss_cold, 64.5 at ss_hot, 42.9 at tt, 27.7 at ff_cold (benches/ota.sp, 2026-12-21).
The choppers went back to w = 6 (docs/notes/ota-chopper-width.md): the clean-clone CI run of that tree gives
the figures that stand (README, signoff/pending). Still open. What would close it: a zero resistor that tracks 1/gm5 over the corners (a triode MOS biased from a
replica of m5), or less charge arriving at once (a series resistor ahead of C_S, which is another block's).

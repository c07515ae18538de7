# The integrators' OTAs: common-mode oscillation at the crossings of the ranges (issue 13)

**Seen.** At slow transistors with low-value resistors and capacitors (1.62 V, -40 and 125 C) and at fast
transistors hot at 1.62 V, crossings that the four corners do not take, the whole circuit did not read: both
integrators' output common mode swung by 1.5 V, and the drive step moved the 4 mm reading by 5.1% of span at
ff_hot_lowv and 45% at ss_cold_lowrc, whose span was 5.7% (the held readout, held/nowprox-crossings.toml, runs
of 2026-12-22 on commit 33277bf). The otacm bench (benches/otacm.sp, both OTAs in their integrators, phases
static, a 5 mV step on vcm) on that tree: integrator 2's output common mode oscillated near 5 MHz and grew to
0.6 to 0.8 V at ss_cold_lowrc and ss_hot_lowrc (residual 115 and 156 times the step), and rang with 0.47 of the
step left 400 ns after it at ff_hot_lowv. At the four corners the step settled, but stage 1's loop gain dipped
past -180 deg with 20 to 40 dB of gain left near 1.6 to 2.5 MHz: least margin -3.7 deg at tt, 2.1 at ss_hot,
19.7 at ff_cold (a conditionally stable loop). The ota bench's CM margins (47.7 to 72.9 deg) read the phase at
the crossover only, where nothing was wrong, and ran at the four corners only.

**Cause.** Traced in scratch copies of the otacm bench (2026-12-22):
1. With the summing nodes' common mode held at vcm by a stiff bench source (1 mS), the old OTA's stage-1 loop
   kept 62 to 73 deg at every corner and crossing and nothing rang. The integrators' summing nodes are held by
   nothing but C_I (the transferring capacitors' other plates float in common mode), so the output common mode
   comes back to the pair's inputs almost whole; through the tail node's capacitance it reaches stage 1's
   outputs, and stage 2 returns it to the output with the sign that adds: a positive common-mode path that
   only stage 1's loop, through cm1, holds down. Integrator 2's summing nodes carry the least else, so it is
   the worst.
2. Stage 1's loop was slow for that: its sense node cm1 (250 kohm against the 77/2 um loads' 1.5 to 1.8 pF of
   gate) has its pole near 400 kHz.
3. The CMFB's two paths, Cf (200 fF) and the error amplifier, cross at gm / (2 Cf), 1 to 2 MHz, where the
   amplifier's own mirror pole (its gm against the da node, which scales with the same current) also sits; the
   pair they leave there is the dip in stage 1's loop, and with the CMFB loop broken the rest of the OTA is not
   a stable circuit (its loop gain's phase rises where the gain falls).

**Fix (spice/npx_ota.spice).** The loads 34/1 um (about a quarter of the gate on cm1, the same VSG, so stage 2's
current stays: supply 0.624 mA at tt against 0.627); Cf 500 fF; the error amplifier's tail 3.75 times larger
(me0 w = 3.75, about 1 to 1.9 uA), so that the paths still cross where the output common mode settles. Tried
first, in scratch copies of the otacm and ota benches at the corners and crossings:
- Ccm 1 pF a side: every step settled (at most 0.034); with Cf 400 fF as well, Ccm, which loads stage 1's
  outputs for the difference (cm1 is their midpoint), took integrator 1's margin to 52 to 63 deg against the
  plan's 65.
- Ccm 500 fF, Rcm 200 kohm, Cf 400 fF: 61 to 63 deg differential; the ota bench lost its operating point at
  ss_cold (output common mode 0.78 V off).
- Cf 400 to 600 fF and the amplifier's current alone: ss_hot_lowrc still rang (0.43), or stage 1's margin
  dipped to 5 deg at ff_hot_lowv.
- With the 38.5/1 loads, a smaller mirror in the amplifier (1/4 instead of 2/8): the step's tail grew to 0.19
  at ss_hot_lowrc.
- Loads 38.5/1 with Cf 500 fF: every CM row met, but stage 2's current fell and integrator 1's margin was 64.4
  deg at ff_cold; 34/1 gives it back.

**Result** (signoff sim of benches/otacm.sp and benches/ota.sp on the tree of the fix, 2026-12-22, and signoff run
signoff/nowprox-crossings.toml): stage 1's least margin 90.9 (tt), 74.5 (ss_cold), 81.8 (ss_hot), 89.4
(ff_cold), 138.8 (ss_cold_lowrc), 145.9 (ss_hot_lowrc), 65.6 deg (ff_hot_lowv); the step's residual 0.011,
0.051, 0.039, 0.0007, 0.0035, 0.0038, 0.0035. Integrator 1's differential margin 70.1 / 76.2 / 69.1 / 68.0 deg,
integrator 2's 77.3 / 71.5 / 79.9 / 72.8, DC gain 74.9 / 75.0 / 72.3 / 75.9 dB, settling 43.5 / 60.4 / 65.9 /
28.6 ns, input noise 6.35 / 7.63 / 8.98 / 4.64 nV/rtHz (tt / ss_cold / ss_hot / ff_cold).

The whole circuit at two crossings (make crossings' bench, signoff sim on the circuit of commit 48d4357,
2026-12-22): at ss_cold_lowrc span 60.1% FS and drive step 0.955% of span, met, integrator 1's swing 0.37 V; at
ff_hot_lowv span 54.5% FS, integrator 1's swing 0.36 V (0.76 V before), but the drive step is 3.17% of span
against 1 (5.08 before). That part is not the OTA: the 4 mm reading falls steadily with drive (-0.379, -0.397,
-0.409 at 0.8, 1.0, 1.2x), the coil current in those runs carries 1.2 to 1.6% HD3, and its peak falls from 1.062
to 1.041 times its fundamental from 0.8x to 1.2x, so the reference sampled at the peak does not scale with the
drive. The driver bench at that crossing: HD3 -35.3 dBc at 1.2x (-61.0 at tt), X swings 107 mV (16 at tt), the
output window 0.2 Vpp (0.65), phase 1.93 deg. Not mended here (signoff/pending: held_crossings).

# Preamp: bias current at 3.5 and 7 uA (open at 3.5 uA, ss_hot)

**Symptom.** With ib = 3.5 uA at ss_hot: lag 13.3 deg (budget 12), noise 3.64 nV/rtHz (3.5),
-3 dB 9.7 MHz (10). With 7 uA: supply 1.58 mA at ss_hot (1.6), -3 dB 23 MHz at ff_cold.
tt, ss_cold and ff_cold at 3.5 uA, and every corner at 7 uA, meet the other budgets.

**Cause.** The OTA currents come from a Widlar source on ib: I_b R = n Vt ln(24 ib / I_b). With
I_b R = 2.3 n Vt it follows ib to the power 0.3 (-11% at 3.5 uA, +11% at 7 uA), against the power 1 of
a plain mirror; ss_hot has no margin left for -11% of gm.

**Open.** A larger Widlar ratio (log argument) costs area for little (K = 480 still gave +-9%). If
npx_bias delivers 3.5 uA only at cold or fast corners (where gm/Id is high), as a constant-gm source
does, the failing combination does not occur; the top-level readout run will tell.

**Resolved.** The Widlar is now self-biased (a copy of I_b fed back into MA, ib a third of its
current): I_b follows ib to the power 0.1. The bench takes ib from the real npx_bias (3.38 uA at
ss_cold, 5.06 tt, 5.10 ss_hot, 5.29 ff_cold): noise 3.35 nV/rtHz and lag 9.8 deg at ss_hot.

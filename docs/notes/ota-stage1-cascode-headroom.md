# OTA stage 1: cascoded PMOS loads do not fit at ss_hot

**Seen.** The first npx_ota had a telescopic stage 1 (NMOS pair and cascodes, PMOS loads m3 with PMOS
cascodes m3c, the loads' gates at the common-mode midpoint of the stage-1 outputs). At ss_hot the stage-1
gain was 36 instead of about 200: the cascode's output resistance was 46 kohm.

**Cause.** The stage-1 output common mode is VDD - VSG(m3), and at ss_hot VSG of the LVT PMOS at its
current is only about 0.5 V. Load and cascode share that 0.5 V, each needing V_DSAT of 0.2 to 0.3 V
(LVT PMOS in moderate inversion): m3c sat at V_SD = 0.17 V, in triode. The LVT PMOS also loses most of its
ro below V_SD of about 0.5 V.

**Fix.** No PMOS cascode: long loads (L = 3 um) whose V_SD equals their VSG (0.5 to 0.9 V over the
corners), where gm ro is about 100; the NMOS cascodes stay. Stage-1 gain 260 (ss_hot) to 390 (ff_cold),
OTA gain 79 to 83 dB.

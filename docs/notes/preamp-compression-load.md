# Preamp: compression from the bandwidth-setting load

**Symptom.** With C_L raised to 20 pF per side (to bring f_3dB into the 10 to 15 MHz window after the
R_F lead) compression at 0.3 V differential output peak was 1.35% at ss_cold; with twelve sink
fingers instead of seven, still 0.19% at ss_cold and 0.12% at ss_hot. A bench reading of 0.13% at
ff_cold, and readings of 0.07% where 0.19% was true, came from the bench itself.

**Cause.** At 2 MHz and 0.15 V per side the load takes C_L x 2 pi f x 0.15 V: 57 uA for 30 pF, against
a cascode branch of 67 uA at ss_cold (I_b is PTAT, lowest cold). With more branch current the rest
is the OTA's differential input, C_L 2 pi f v_out / gm1, and the PMOS cascode's gm swinging with the
signal against the fold node's capacitance: both grow with C_L. The bench artifact: the 1 mA, 2 MHz
ripple on vcmc reaches the input differentially through the bench's one-sided C_FT and coil (a few
uV, the same in both instances), and the ratio A / 10 B counts it as compression or expansion.

**Fix.** C_L 13.6 pF per side and twelve sink fingers (0.14 mA branches, 1.59 mA at tt): 0.095%
(ss_cold), 0.087% (ss_hot), 0.037% (tt), 0.021% (ff_cold). The bench runs its compression transient
without the vcm ripple and its common-mode settling transient with it.

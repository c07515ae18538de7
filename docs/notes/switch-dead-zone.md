# The integrators' switches were off at ss_cold

**Seen.** In the first whole-circuit runs at every corner (signoff sim, readout and trim benches), the
readings at ss_cold wandered by 0.017 FS from one sinc3/32 window to the next (tt: 0.0003), and the 1 mm
reading was 0.09 against 0.37 at tt. The bits alternated +-+- for 30 cycles while integrator 1's output crept
by 7 mV a cycle (tt: 60 mV), then stuck near 0.1 V.

**Cause.** npx_sw was a transmission gate of standard-threshold devices. Its nodes sit near vdd/2 (the
common mode is VCMC), where at ss, 1.62 V and -40 C both devices are all but off: an operating-point sweep of
one switch (w = 2) gave 2.0 kohm at 0.81 V at tt, but 106 kohm at 0.81 V and 459 kohm at 0.9 V at ss_cold.
Through the choppers and the sampling switches the integrators could not move their charge in a quarter.

**Fix.** npx_sw is built of the kit's low-threshold pair (nfet_01v8_lvt, L = 0.15 um; pfet_01v8_lvt,
L = 0.35 um, three times as wide): 5.7 kohm worst at ss_cold and 0.86 kohm at tt for w = 2. The sampling and
transfer switches of C_S and C_CTR went from w = 2 to 4, the choppers from 4 to 6, C_REF's from 1 to 1.5, and
integrator 2's from 1 to 2, so that each capacitor's R_on x C, and with it the small phase lag with which it
tracks the 2 MHz wave, is about the same for C_S and C_REF.

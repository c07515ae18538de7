# OTA: input noise above 8 nV/rtHz at ss_hot

**Seen.** With a 160 uA tail (80 uA per input device) the OTA read 7.8 nV/rtHz at 1 MHz at tt and
10.5 nV/rtHz at ss_hot, against the 8 nV/rtHz budget.

**Cause.** The input pair gives about 80% of the noise power, and the kit's BSIM4 thermal noise of the
LVT NMOS at L = 0.5 um is about 1.7 x 4kT/gm (measured on one device at 80 uA, same at L = 1 and 2 um).
With a fixed 5 uA bias, gm1 falls by 1.4x from ss_cold to ss_hot and the temperature is 398 K.

**Fix.** Tail 250 uA (116 uA per side, gm/ID 15 at ss_hot, gm1 = 1.66 mS) and loads of low gm/ID
(L = 3 um): 7.7 nV/rtHz at ss_hot, 5.7 at tt. The supply rises to 0.54 to 0.65 mA at ib = 5 uA, and to
0.75 to 0.89 mA at ib = 7 uA (budget 0.7 mA).

# Driver: R_S value

**Failure.** R_S drawn as res_high_po w=2 l=1.1 (200 ohm by sheet resistance) measured 379 ohm.

**Cause.** The model adds 345.8 ohm x 1/(w + 0.156) of contact heads: 160 ohm at w = 2.

**Fix.** w = 5.73, l = 2.243: 58.8 ohm of heads + 141 ohm of body = 199.8 ohm at tt (168 at ff_cold, 236 at
ss_hot). The dummy load uses 20 identical units so that its ratio to R_S holds over corners.

# Driver: bias-chain noise on composite A's gate

**Failure.** First .noise run with the sensor: coil-current noise 1.2 nA/rtHz at 2 MHz, mostly from npx_bias's
core, XB0 and XB1.

**Cause.** vr (the composite replica's diode, 15 uA) was composite A's PMOS gate directly, while composite B's
PMOS gate is fed from vr through 3 Mohm (AC-coupled to car): at 2 MHz the bias chain's noise moved I_A alone,
so it did not cancel in I_A - I_B and reached the coil x20.

**Fix.** A's gate is vrf = vr through 200 kohm into the existing 9.8 pF (80 kHz), and B's 3 Mohm also starts
from vrf. Coil-current noise 0.29 nA/rtHz at tt, now led by the flip mirror (XF1/XF2) and the composites.

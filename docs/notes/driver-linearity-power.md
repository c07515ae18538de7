# Driver: composite linearity against supply current

**Failure.** With the composites' currents mirrored directly (N I_A sunk, N I_B sourced), both outputs carry
N I0 of quiescent current, so the modulation depth v/Vc is fixed by the 0.9 mA budget at about 0.4 (1.0x).
The pair's HD3 then comes from mobility degradation (compressive) against weak inversion (expansive) and
cancels only at some corners: best sizing -58 to -60 dBc at the worst corner before any mirror error, supply
0.88 to 0.9 mA.

**Fix.** Class-AB feedback output stage: X is held by a loop, replicas at 1/20 return -I_X, outputs quiescent
66 uA. The composites can then take I0 = 130 uA at v/Vc about 0.1 within 0.75 mA of supply.

# Driver: native signal device in triode

**Failure.** Composite A's native NMOS has its drain at vdda and its gate at vdda + v. It stays saturated only
while v < V_TN (0.15 V at ss_hot with body effect). With 0.15 V at the gate, A's own h3/h1 was 1 to 2 %
(the pair: -44 to -55 dBc), B's 0.2 to 0.6 %.

**Cause.** Soft triode at the positive peaks compresses I_A; the pair's cancellation works only on even terms.

**Fix.** The gates now see about 46 mV at 1.0x (coupling 1.8 pF into 3.2 pF + gate), and the composites run at
I0 = 130 uA in strong inversion (v/Vc about 0.1): composite HD3 below -65 dBc at tt. A lower DC level for A's
gate (vdda - 0.15 V) also works but costs the same headroom under the PMOS cascodes.

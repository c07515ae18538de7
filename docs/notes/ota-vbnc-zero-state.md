# OTA: stage 1's cascode bias had a zero-current state

**Seen.** Once the CMFB had a DC path, the reset-configuration operating point at ss_cold, ib = 5 uA, failed
(dynamic and true gmin stepping and source stepping all failed), and a 1 us supply ramp ended with stage 1
off: tail node at 0 V, vbnc at 0.34 V, outputs floating near 0.93 V.

**Cause.** vbnc = V(tail) + Ir Rd + VGS(md) took Ir from mpa, whose gate was stage 1's own load gate g3.
With no stage-1 current, g3 rises to near vdd, mpa gives no Ir, vbnc drops below the cascodes' threshold
and stage 1 stays off: a self-consistent zero state of a self-biased loop. The SC CMFB had hidden it (its
outputs, and so the reset inputs, started at vdd).

**Fix.** A PMOS bias vbp independent of stage 1: mnx copies mb1 (5 uA) into the PMOS diode mpx; mpa (Ir
about 6 uA, as before) and the CMFB amplifier's tail copy vbp. Supply +5 uA. Operating points now converge
by dynamic gmin stepping at all four corners and at ib 3.38 to 5.3 uA, and supply ramps start.

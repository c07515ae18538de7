# Driver: composite orientation and the sign of i

**Failure.** The plan's orientation (A: native with gate and drain at vdda over a PMOS signal device, drain at X;
B: native signal device over a PMOS with gate and drain at vssa) gives I_X = I_A - I_B = -4 K Vc v, and any
stage that mirrors the current absorbed at X gives i = -N I_X = +Gm v: non-inverting. It also puts X near
1.0 V at ss_cold (|V_TP| + Vc + v at the bottom), where neither an NMOS follower under a PMOS diode nor a PMOS
follower with a positive gate bias can hold X.

**Fix.** Both composites are "native over LVT PMOS" from vdda. A takes the carrier on its native gate (DC vdda),
B on its PMOS gate (DC vr, from a 1:10 replica), so I_A = f(Vc + v), I_B = f(Vc - v). I_B is folded into X by a
cascoded 1:1 NMOS mirror; I_A enters X through a PMOS cascode. Then i = -20 I_X = -Gm v without crossed mirrors,
and X can sit at 0.45 vdda.

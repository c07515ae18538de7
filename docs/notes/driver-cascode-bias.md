# Driver: cascode gate biases over the corners

**Failure.** At ss_hot the PMOS output cascode went into triode at the top of drv (HD2 -45 to -47 dBc, HD3 -48 to
-53 dBc) while at ss_cold the P main had 0.2 V to spare; the N main was at its V_DSAT edge at every corner.

**Cause.** vcp and vcn came from narrow, long diodes whose V_ov grows at 125 C, while the outputs' V_SG + V_DSAT
at the peak falls with temperature (V_T) and rises only a little with V_ov. With the narrower outputs of this
cut, P main + cascode need 0.55 V at ss_hot against 0.58 V of room at 1.2x: about 10 mV to place on each side.

**Fix.** vcp from a standard-V_T PMOS diode (W/L 7 at 2.5 uA): its V_SG goes 1.14 V (ss_cold) to 0.87 V (ss_hot)
like the LVT outputs' needs. vcn from a long NMOS diode (nearly flat) plus 2.5 uA x 11 kohm; the flip mirror's
cascodes get 70 mV more (vcnf). All main and cascode devices keep V_DS >= V_DSAT - 10 mV at 1.2x at every corner.

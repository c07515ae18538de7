# Driver: servo-driven output cascode gate and the replica's gate

**Failure.** With the window servo driving the output cascode gates (vcpo, vcno) HD3 fell to -36 to -48 dBc and
i_peak moved by 2 to 4 %. With an ideal servo (a voltage source) it was -59 to -63 dBc.

**Cause.** The output cascode's C_gs (5 to 12 pF) couples its source, which swings 0.2 to 0.35 V over the
class-AB cycle, into its gate. With 1.8 pF on the gate, or with the gate tied to vcp by 10 pF, the output's gate
bounced 0.15 to 0.23 V pp and the replica's (on vcp) by a different amount: the mains saw different V_DS
waveforms, and the L 0.35 mains turn a few mV into tens of uA at the peak.

**Fix.** Equal proportions: the output gate has 10 pF to its rail and the servo (high impedance), the replica's
gate has 0.5 pF (1/20) and reaches vcp/vcn through 1.5 Mohm. Both gates then move alike; the servo (unity gain
near 0.3 MHz) only sets the DC difference.

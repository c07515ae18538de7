# Driver: oscillation with the coil

**Failure.** Transients with the 2.5 uH coil rang at 25 to 100 MHz (drv jumping by 0.8 V between time steps)
while a resistive load was clean. An AC test of the output admittance showed G < 0 (down to -285 uS) above
30 MHz; the coil and the 0.2 pF at drv form a tank with only 17 uS of loss at its 220 MHz resonance.

**Cause.** drv couples through the output cascodes' C_gd into vcp/vcn and the replica cascodes, and the X loop
answers with a lag above its crossover.

**Fix.** A snubber at drv (1 kohm + 1 pF, 0.15 deg at 2 MHz) keeps G > 0 at every state and corner. The
replica cascodes then share vcp/vcn with the outputs (see driver-replica-mismatch.md).

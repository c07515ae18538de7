# Driver: output against replica at 1.2 mA

**Failure.** The 20:1 copy of the replicas' current missed by up to 3 % at the current peaks (output minus 20x
replica: 5 to 25 uA at 1.2x), which alone gave -42 to -48 dBc of HD3.

**Cause.** The outputs' drains swing with drv (+-0.3 V) while the replicas' drains sat at X. The short-channel
cascodes (L 0.5 to 0.7) give only 10 to 20 kohm at 1.3 mA, and their gates also bounced with drv through C_gd.

**Fix.** (1) The replica cascodes share vcp/vcn with the outputs, so both see the same gate bounce. (2) The
replicas return their current to X through 20 series units of R_S (a dummy load): their drains swing by
20 R_S I_rep = R_S i, like drv less the coil's 15 %. The residue fell to 0.1 to 0.6 uA. Tracking drv through a
divider instead made a DC latch with the coil return and oscillated with the tank.

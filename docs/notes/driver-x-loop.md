# Driver: X-loop phase margin (open)

**Failure.** The loop that holds X (error amp -> gp, floating pair -> gn -> replicas -> X) has 1 to 5 deg of
phase margin at +-1.2 mA output at tt, ss_cold and ff_cold (bench figure xloop_pm_deg), 22 deg at ss_hot,
25 to 30 deg at zero current. Before the amp's loads were shortened, ff_cold showed 100 MHz bursts of +-0.5 V
on drv near the current peaks; the committed deck shows none, but the margin is not there.

**Cause.** A type-2 loop: X (0.15 pF, no shunt) and the gate node (1.7 pF of output gate + 5 pF) both integrate,
the zero from 860 ohm + 5 pF sits near the crossover, and the replicas' gm moves 7x over the class-AB cycle,
so the crossover moves from 30 to 150 MHz. An RC at X stole 1.5 % of the signal current; a larger gate-node
RC or less amp gm gave 40 to 60 deg but let X swing 80 mV, which pushed composite A's cascode out of
saturation (HD3 -27 to -33 dBc).

**To do.** Drive gp/gn through a buffer so that the amp sees a small node (the crossover can then be set by a
small capacitor), or hold X with a common-gate stage and keep the loop for DC only.

# Driver: gate-node RC slews the error amp

**Failure.** With the loop zero made by 250 ohm + 20 pF on the gate node (PM 50 to 56 deg in AC), the transient
showed X swinging 240 to 350 mV and HD3 of -27 to -50 dBc; at ss_cold X jumped by 0.9 V at each zero crossing.

**Cause.** Near a zero crossing the replicas' gm is least, so the gate must move fastest: dVg/dt = w I_pk / gm
(2.5 V/us at tt). 20 pF then needs 50 uA, the whole tail of the error amp: it slews.

**Fix.** No capacitance added on the gate node; the loop's zero moved to X, where the voltage is a few mV
(driver-x-loop.md). The gate node now needs about 2 uA.

# VCM from an on-chip divider was dragged by the switched capacitors

**Seen.** In the first whole-circuit transient (tt, /tmp scratch run), VCM, then a 2 x 80 kohm divider with
10 pF, moved from 0.90 V to 0.99 V and to 1.4 V while the integrators' common mode settled, and the OTAs'
common-mode loops, which take VCM as their reference, chased it.

**Cause.** Every quarter the top plates of about 20 pF of sampling capacitors go from the summing nodes to
VCM. Any difference between the summing nodes' common mode and VCM is dumped into VCM at 8 MHz: an average
current of f C dV, against a 40 kohm Thevenin: f C R = 8 MHz x 20 pF x 40 kohm = 6.4, so VCM follows the
summing nodes rather than holding them.

**Fix.** VCM is VCMC, the coil return, which the board decouples with 10 nF (2.2 kohm Thevenin): the same
charge moves it by microvolts. The separate divider (and its 11 uA) is gone. The coil current's 8 mV ripple on
VCMC is common mode, and zero at the peaks, where C_REF and C_CTR sample.

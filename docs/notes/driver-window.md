# Driver: output window at ss_cold (open)

**Failure.** out_window_vpp fell from 0.60 (first cut, 50 mV steps) to 0.30 to 0.45 V (25 mV steps).

**Cause (partly found).** The window test forces drv and prip, so the replicas' dummy load does not follow and the
outputs' own output resistance is measured against a 1 % limit. The outputs now idle at 200 uA and the PMOS is at
L 0.35 (lower r_o); L 0.5 gave 0.375 V at ss_cold, and so did the first cut's cascode-bias currents.
The NMOS output has about 10 mV of margin at ss_cold at 1.2 mA (vcn too low there), the PMOS cascode none at ss_hot.

**To do.** Cascode gate biases that track the outputs' V_DSAT (a wide-swing replica bias), then re-size L.

* npx_sw: CMOS transmission-gate switch for the integrators' capacitors.
* a, b: the switched nodes (any level from vssa to vdda); en high and enb low = closed. The integrators make
* one enb per control line (one inverter each), so a switch is two transistors.
* Low-threshold devices: the switched nodes sit near vdd/2, where a standard-threshold gate is all but off at
* ss, 1.62 V and -40 C (w = 2: 106 kohm at 0.81 V, 459 kohm at 0.9 V, so 3 pF could not settle in a quarter;
* docs/notes/switch-dead-zone.md). With the LVT pair: 5.7 kohm worst at ss_cold, 0.86 kohm at tt (w = 2).
* w: NMOS width in um; the PMOS (LVT, whose shortest L is 0.35 um) is three times as wide, which roughly
*    balances their on-resistance near vdd/2 and cancels part of the channel charge injected into a or b.
.subckt npx_sw vdda vssa a b en enb w=1
XMN a en b vssa sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}     $ minimum L: lowest R_on x C_channel
XMP a enb b vdda sky130_fd_pr__pfet_01v8_lvt w={3*w} l=0.35 ad={0.87*w} as={0.87*w} pd={6*w+0.58} ps={6*w+0.58}  $ 3x: hole mobility and the longer L
.ends npx_sw

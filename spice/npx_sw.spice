* npx_sw: CMOS transmission-gate switch for the integrators' capacitors.
* a, b: the switched nodes (any level from vssa to vdda); en high and enb low = closed. The integrators make
* one enb per control line (one inverter each), so a switch is two transistors.
* w: NMOS width in um; the PMOS is twice as wide, which roughly balances their on-resistance near vdd/2
*    and cancels most of the channel charge injected into a or b.
.subckt npx_sw vdda vssa a b en enb w=1
XMN a en b vssa sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}     $ minimum L: lowest R_on x C_channel
XMP a enb b vdda sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}  $ 2x for the hole mobility
.ends npx_sw

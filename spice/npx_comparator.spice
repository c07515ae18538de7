* npx_comparator: StrongARM latch with an SR latch on its outputs (loop quantizer, phase aligner).
*
* clk high evaluates, clk low resets: m0 opens the tail, the pair m1/m2 discharges p/q and then x/y,
* and the cross-coupled inverters (m3/m5, m4/m6) regenerate until one of x/y is at 0 and the other at VDD.
* In reset two PMOS switches hold x, y at VDD (p, q follow to VDD - V_T) and m0 is off: no static
* current.
* inp > inn: m1 draws more, x falls first, xb rises and sets outp. The NOR SR latch holds the decision
* through reset, when x = y = VDD and xb = yb = 0.
* Inputs: LVT NMOS so that a 0.6 V common mode still drives the pair at ss_cold (V_T about 0.5 V there);
* up to 1.2 V common mode at VDD = 1.62 V.
*
* Junctions: AD = AS = 0.29 um x W, PD = PS = 2 W + 0.58 um.
*
.subckt npx_comparator vdda vssa inp inn clk outp outn

* tail switch
Xm0  tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad={0.29*6} as={0.29*6} pd={2*6+0.58} ps={2*6+0.58}
* input pair: L = 0.3 um (the LVT's V_T is higher at 0.15 um: 1 mV at 0.6 V, ss_cold took 17 ns there);
* W = 6 um decides that case in about 5 ns; wider pairs decide faster and kick harder.
Xm1  p inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad={0.29*6} as={0.29*6} pd={2*6+0.58} ps={2*6+0.58}
Xm2  q inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad={0.29*6} as={0.29*6} pd={2*6+0.58} ps={2*6+0.58}
* cross-coupled inverters
Xm3  x y p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xm4  y x q vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xm5  x y vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xm6  y x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
* reset switches on x and y only: p and q recharge to VDD - V_T through m3/m4, a smaller swing to kick
* back through the pair's Cgd than a full reset to VDD
Xs1  x clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
Xs2  y clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}

* Buffers: x and y each see one inverter's gate whatever the latch holds, so that the latch's state
* loads neither side more than the other (with the latch on x/y directly, its memory unbalanced the
* regeneration: docs/notes/comparator-latch-memory.md).
Xbx1 xb x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
Xbx2 xb x vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
Xby1 yb y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
Xby2 yb y vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
* SR latch (NOR, xb and yb active high): outp = NOR(yb, outn), outn = NOR(xb, outp).
Xla1 la yb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xla2 outp outn la vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xla3 outp yb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
Xla4 outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
Xlb1 lb xb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xlb2 outn outp lb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xlb3 outn xb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
Xlb4 outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
* Regeneration capacitors, 34 fF on x and y: the latch's time constant becomes tens of ps instead of a few
* ps. A transient's time step near the strobe is 0.05 to 0.5 ns, and with a time constant far below it the
* trapezoidal rule rings between x and y and settles the latch either way (docs/notes/comparator-strobe-timestep.md);
* the decision still takes under 3 ns at 1 mV, against the 10 ns budget, and kicks the inputs less.
XCx x vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCy y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends npx_comparator

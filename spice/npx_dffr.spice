* npx_dffr: D flip-flop of the phase generator (npx_clkgen), rising edge of ck, asynchronous reset (rb low: q = 0).
* Master-slave, transmission gates, static. Its clocks come from npx_clkgen's one clock driver, shared by every
* flop: the kit's flip-flop (sky130_fd_sc_hd__dfrtp_1, 28 transistors) makes its own two clock phases inside, and
* those inverters switch at every CLK8 edge in every flop; with them gone the phase generator costs a fifth less
* simulation time (docs/notes/sim-speed.md) and this cell has 20 transistors.
* Clocks: ck; ckb = ck inverted one stage earlier (it leads ck); ckbd = ck inverted once more (it lags ck).
*   slave open while ck is high (NMOS on ck, PMOS on ckb); master open while ck is low (PMOS on ck, NMOS on
*   ckbd). At a falling edge the master's NMOS opens only with ckbd, after ck has closed the slave: new data
*   cannot run through both latches in the inverter delay between ckb and ck. At a rising edge the master closes
*   with ck (PMOS) and ckbd (NMOS), up to two inverter delays after the slave opened through ckb: the data must
*   hold for that long, and the fastest path to a D input is another flop's clock-to-Q plus a gate.
* r: rb inverted (npx_clkgen makes one per reset net). Minimum devices: the loads are a few gates.
.subckt npx_dffr d q rb r ck ckb ckbd vssa vdda
* master
XTm1 d ckbd m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTm2 d ck m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mb = NAND(m, rb): rb low forces mb high, so the slave takes q = 0 and the master's feedback holds m low
XNa1 mb m na vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa2 na rb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa3 mb m vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa4 mb rb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* master feedback, closed while ck is high
XFm1 mf mb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFm2 mf mb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTf1 mf ck m vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTf2 mf ckbd m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave
XTs1 mb ck s vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTs2 mb ckb s vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* q = NOR(s, r): the output, and r clears it at once; PMOS twice as wide for the series pair
XNo1 q s vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNo2 q r vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNo3 no s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNo4 q r no vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slave feedback, closed while ck is low
XFs1 sf q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFs2 sf q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTg1 sf ckb s vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTg2 sf ck s vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends npx_dffr

* npx_driver: linear transconductance driver for the primary coil, i = -Gm v(car), Gm = 20 x 4 sqrt(K I0).
* Two n/p composites (Park-Schaumann) convert the AC-coupled carrier into I_X at their summing node X; a
* class-AB feedback output stage holds X and N = 20 scaled copies of its replicas drive drv through R_S.
*   composite A: native NMOS signal device (gate ga = car, DC vdda) over LVT PMOS (gate vr, fixed);
*                I_A = f(Vc + v), sourced into X through a PMOS cascode.
*   composite B: native NMOS (gate vdda) over LVT PMOS signal device (gate gb = car, DC vr);
*                I_B = f(Vc - v), folded by an NMOS mirror that pulls it out of X.
*   I_X = I_A - I_B = 4 K Vc v for square-law devices: the even parts cancel, so the pair is linear.
* X loop (second cut): X -> native error amp (one-sided, cascoded, current-source load) -> gate node gp,
*   floating class-AB pair -> gn -> replicas MPR/MNR return -I_X to X; outputs MPO/MNO (20x) give i = -20 I_X.
*   Both loop nodes integrate: gp (output gates, about 0.6 pF, nothing added) and X (3 pF to ground through
*   4 kohm, XRXC/XCXC). The loop's zero (about 14 MHz) sits at X, where the voltage is small, so the gate
*   node needs no large RC and the amp never slews; the crossover (35 to 75 MHz) lies between that zero and
*   the pole of 4 kohm with X's own 0.2 pF. Loop gain at 2 MHz 40 to 60 dB, X swing about 15 mV.
*   Replicas return their current to X through 20 units of R_S (a scaled copy of the load) so that their
*   drains swing like drv and the 20:1 ratio holds despite the outputs' finite resistance.
* Bias: ib (5 uA into the pin) -> XB0; every current here scales with ib, so Gm = 4 sqrt(K I0) follows a
* constant-gm bias.  Sizes are in microns (the kit's scale=1u); ad/as/pd/ps are given per finger (wide
* multi-finger devices at X with shared drains).
* Test hook: vlg, a 0 V source in series with the error amp's X input (XA2's gate), for the loop-gain bench.
.subckt npx_driver vdda vssa car ib drv prip vcmc
* ---------------- bias mirrors (unit 5 uA, long L for matching and output resistance) ----------------
XB0 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* composite replica current 15 uA (I0 = 10 x 15 uA less the replica's CLM: about 130 uA at tt)
XB1 vcc ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* error-amp tail 80 uA (75 uA in the pair, 5 uA from the cascode-bias diode XCB3): gm 0.4 mS a side
XB2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floating class-AB pair: 10 uA from XPB1 into gp, out of gn through XB3
XB3 gn ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 pb ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 vbpc ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode-bias diodes run at 2.5 uA (half units; their diodes are half as wide, same V_GS)
XB6 vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sources into gp: W/L 20 (V_DSAT 0.13 V at 125 C, gp comes within 0.29 V of vdda at ss_hot) and L 4 for
* output resistance (the amp's gain); a diode of their own size, pbw, sets them
XPB5 pbw pbw vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XB7 pbw ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 gp pbw vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=4 m=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XPB2 vbnc pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3 vcn pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output cascode gates: one diode each (vcn about 0.94 V, vcp about vdda - 1.0 V at tt), decoupled;
* the replica cascodes share them, so that drv coupled into vcp/vcn moves replica and output alike
XCB1 vcn vcn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB2 vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCDN vcn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDP vdda vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* the flip mirror's cascode gate gets a filtered copy of vcn (no drv ripple into the I_B path)
XRFN vcn vcnr vssa sky130_fd_pr__res_high_po w=0.35 l=50
XCFN vcnr vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRFP vcp vcpr vssa sky130_fd_pr__res_high_po w=0.35 l=50
XCFP vdda vcpr sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCDBN vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCDBP vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* ---------------- composite replica (1/10 of A and B): sets vr, the PMOS gate level for I0 ----------------
XRN vdda vdda sr vssa sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=4.8 as=4.8 pd=24.8 ps=24.8
XRP vr vr sr sr sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vrf, A's PMOS gate, is vr through 200 kohm into 9.8 pF (80 kHz): the bias chain's noise (ib, XB0/XB1,
* the replica) would otherwise reach A's gate alone at 2 MHz (B's gate is fed through 3 Mohm) and add to I_X
* as 1.2 nA/rtHz at the coil; the cap also keeps the PMOS C_gs from feeding sa's signal into its gate
XRF vr vrf vssa sky130_fd_pr__res_high_po w=0.35 l=200
XCVR vrf vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* composite cascode gate vcc = vr - 15 uA x 19 kohm: holds both PMOS drains 0.3 V below saturation's edge
XRC vr vcc vssa sky130_fd_pr__res_high_po w=0.35 l=18
XCVC vcc vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---------------- composites: n devices identical, p devices identical, PMOS bodies on their sources ----------------
* native W/L 133 keeps V_GS small (headroom), PMOS W/L 120 at L 0.5 sets Vc; both in strong inversion at
* I0 so that the pair's cubic terms stay below -65 dBc at 1.2x drive (v about 50 mV at the gates)
XAN vdda ga sa vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=4 as=4 pd=20.8 ps=20.8
XAP ya vrf sa sa sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBN vdda vdda sb vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=4 as=4 pd=20.8 ps=20.8
XBP ybb gb sb sb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* equal cascodes (L 1 for output resistance): A's and B's PMOS drains sit at the same voltage, so I_A = I_B at DC;
* drains shared between finger pairs (half the junction per finger): XACA's drain is most of X's own capacitance
XACA x vcc ya ya sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=20 ad=2.18 as=2.18 pd=15.3 ps=15.3
XACB yb vcc ybb ybb sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=20 ad=2.18 as=2.18 pd=15.3 ps=15.3
* carrier coupling: 1.8 pF in, 3.2 pF shunt: about 0.46 of car at each signal gate; 3 Mohm bias resistors
* (corner 13 kHz, +0.35 deg lead at 2 MHz, common to A and B)
XCCA car ga sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSA ga vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRBA ga vdda vssa sky130_fd_pr__res_high_po w=0.35 l=3000
XCCB car gb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSB gb vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRBB gb vrf vssa sky130_fd_pr__res_high_po w=0.35 l=3000
* flip mirror for I_B (LVT for a low diode voltage under B's cascode), cascoded 1:1 into X
XF1 nf1 yb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF1C yb vcnr nf1 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF2 nf2 yb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF2C x vcnr nf2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---------------- X loop ----------------
* X reference 0.45 vdda: inside the composites' window at every corner (A's cascode needs X <= 0.8 V at ss)
XRD1 vdda xref vssa sky130_fd_pr__res_high_po w=0.35 l=220
XRD2 xref vssa vssa sky130_fd_pr__res_high_po w=0.35 l=180
XCXR xref vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* error amp: native pair (input common mode 0.7 to 0.9 V), one-sided: XA2 (gate X) dumps its half into vdda,
* XA1 (gate xref) pulls gp down against a current source. No mirror, so no mirror pole in the loop, and X up
* -> XA1 less current -> gp and gn up -> replicas take current out of X (negative feedback)
* vlg: 0 V test hook in series with the amp's X input (a gate, so one injected voltage gives the loop gain)
vlg x xs 0
XA2 vdda xs tail vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=3 ad=4 as=4 pd=20.8 ps=20.8
XA1 nd1 xref tail vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=3 ad=4 as=4 pd=20.8 ps=20.8
* cascode on the output side of the pair: the native's own r_o (45 kohm) would set the amp's gain to 14;
* its gate cb sits a small diode's V_GS above the tail, so the native keeps about 0.13 V of V_DS at every corner
XA1C gp cb nd1 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3 cb cb tail vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB4 cb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: 40 uA source (8 units of pbw), gp's resistance about 0.3 Mohm, so gp integrates above 1 MHz
XL1 gp pbw vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=4 m=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* floating class-AB control (Monticelli): XCP/XCN between gp and gn, gates from the translinear replicas
* below; 2 pF ties gn to gp above the loop's crossover, where the N side would otherwise add a pole.
* XCP twice XCN's W/L (and QP2 with it) so that their gm match and gn follows gp about 1:1
XCPN gp gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCN gp vbnc gn vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCP gn vbpc gp gp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* translinear replicas: QP1/QN1 are one unit each of MPR/MNR's two at 5 uA, so the replicas idle at 10 uA
* and the outputs at 200 uA (at tt): gm over the class-AB cycle moves 3x, not 7x; QP1/QN1 cascoded like MPR/MNR
XQN1 nq1 q2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN1C q2 vcnr nq1 vssa sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XQN2 vbnc vbnc q2 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP1 pq1 q1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.78 as=2.78 pd=19.78 ps=19.78
XQP1C q1 vcpr pq1 pq1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP2 vbpc vbpc q1 q1 sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* loop compensation at X: 3.9 kohm + 2.5 pF (MIM): X integrates on it below the zero (16 MHz) and is
* resistive above; what it takes from I_X at 2 MHz is 1/T (0.3 to 1 %, in quadrature)
XRXC x xc vssa sky130_fd_pr__res_high_po w=1 l=10
XCXC xc vssa sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* replicas (1/N), cascoded, drains on xr; PMOS unit W/L 27 at L 0.35 (half the gate area of L 0.5: the
* gate node's capacitance is the loop's integrator and its pole)
XMPR pr gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.78 as=2.78 pd=19.78 ps=19.78 m=2
XMPRC xr vcp pr pr sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNR nr gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMNRC xr vcn nr vssa sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.5 ad=1.91 as=1.91 pd=13.78 ps=13.78
* dummy load: the replicas' net current returns to X through N = 20 units of R_S in series, so xr - x is
* 20 R_S I_rep = R_S i: the replicas' drains swing like drv (less the coil's 15 %) and match the outputs
XRX0 xr xr1 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX1 xr1 xr2 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX2 xr2 xr3 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX3 xr3 xr4 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX4 xr4 xr5 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX5 xr5 xr6 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX6 xr6 xr7 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX7 xr7 xr8 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX8 xr8 xr9 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX9 xr9 xr10 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX10 xr10 xr11 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX11 xr11 xr12 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX12 xr12 xr13 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX13 xr13 xr14 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX14 xr14 xr15 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX15 xr15 xr16 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX16 xr16 xr17 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX17 xr17 xr18 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX18 xr18 xr19 vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
XRX19 xr19 x vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
* outputs (N = 20 x the replicas): P main V_DSAT about 0.15 V and N main 0.2 V at 1.3 mA, idle 200 uA
XMPO po gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 ad=2.78 as=2.78 pd=19.78 ps=19.78 m=40
XMPOC drv vcp po po sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNO no gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40
XMNOC drv vcn no vssa sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.5 m=20 ad=1.91 as=1.91 pd=13.78 ps=13.78
* snubber: the output has negative conductance above about 30 MHz, where the coil and the drv capacitance
* resonate; 1 kohm + 1 pF damps that tank and costs about 0.15 deg at 2 MHz
XRSN drv sn vssa sky130_fd_pr__res_high_po w=1 l=2
XCSN sn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* sense resistor R_S = 200 ohm at tt (heads included: 58.8 ohm of contact, 141 ohm of body)
XRS drv prip vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
* vcmc: not used inside (no DC current drawn)
.ends npx_driver

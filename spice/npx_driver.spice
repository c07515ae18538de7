* npx_driver: linear transconductance driver for the primary coil, i = -Gm v(car), Gm = 20 x 4 sqrt(K I0).
* Two n/p composites (Park-Schaumann) convert the AC-coupled carrier; a class-AB feedback output stage holds
* their summing node X, and N = 20 scaled copies of its replicas drive drv through R_S into the coil.
*   composite A: native NMOS signal device (gate ga = car, DC vdda) over LVT PMOS (gate vr, fixed);
*                I_A = f(Vc + v), sourced into X through a PMOS cascode.
*   composite B: native NMOS (gate vdda) over LVT PMOS signal device (gate gb = car, DC vr);
*                I_B = f(Vc - v), folded by an NMOS mirror that pulls it out of X.
*   I_X = I_A - I_B = 4 K Vc v for square-law devices: the even parts cancel, so the pair is linear.
*   X loop: error amp (native pair) -> gp, floating class-AB pair -> gn; replicas MPR/MNR return -I_X to X,
*   outputs MPO/MNO (20x) give i = -20 I_X.  Replicas drive X through 20 units of R_S (a scaled copy of the
*   load) so that their drains swing like drv and the 20:1 ratio holds despite the outputs' finite resistance.
* Bias: ib (5 uA into the pin) -> XB0; every current here scales with ib, so Gm = 4 sqrt(K I0) follows a
* constant-gm bias.  Sizes are in microns (the kit's scale=1u); ad/as/pd/ps are given per finger.
.subckt npx_driver vdda vssa car ib drv prip vcmc
* ---------------- bias mirrors (unit 5 uA, long L for matching and output resistance) ----------------
XB0 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* composite replica current 15 uA (I0 = 10 x 15 uA less the replica's CLM: about 130 uA at tt)
XB1 vcc ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* error-amp tail 60 uA: its gm against the gate-node capacitance sets the X loop's gain at 2 MHz
XB2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floating class-AB pair: 10 uA from XPB1 into gp, out of gn through XB3
XB3 gn ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 pb ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 vbpc ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6 vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirrors wide (W/L 4) so XPB1 stays saturated with gp only 0.3 V below vdda
XPB pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1 gp pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 vbnc pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3 vcn pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output cascode gates: one diode each (vcn about 0.94 V, vcp about vdda - 1.0 V at tt), decoupled;
* the replica cascodes share them, so that drv coupled into vcp/vcn moves replica and output alike
XCB1 vcn vcn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB2 vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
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
* vr is the AC ground of A's PMOS gate: 9.8 pF keeps the PMOS C_gs from feeding sa's signal into it
XCVR vr vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* composite cascode gate vcc = vr - 15 uA x 19 kohm: holds both PMOS drains 0.3 V below saturation's edge
XRC vr vcc vssa sky130_fd_pr__res_high_po w=0.35 l=18
XCVC vcc vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---------------- composites: n devices identical, p devices identical, PMOS bodies on their sources ----------------
* native W/L 133 keeps V_GS small (headroom), PMOS W/L 120 at L 0.5 sets Vc; both in strong inversion at
* I0 so that the pair's cubic terms stay below -65 dBc at 1.2x drive (v about 50 mV at the gates)
XAN vdda ga sa vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=4 as=4 pd=20.8 ps=20.8
XAP ya vr sa sa sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBN vdda vdda sb vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=4 as=4 pd=20.8 ps=20.8
XBP ybb gb sb sb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* equal cascodes (L 1 for output resistance): A's and B's PMOS drains sit at the same voltage, so I_A = I_B at DC
XACA x vcc ya ya sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XACB yb vcc ybb ybb sky130_fd_pr__pfet_01v8_lvt w=15 l=1 m=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
* carrier coupling: 1.8 pF in, 3.2 pF shunt: about 0.46 of car at each signal gate; 3 Mohm bias resistors
* (corner 13 kHz, +0.35 deg lead at 2 MHz, common to A and B)
XCCA car ga sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSA ga vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRBA ga vdda vssa sky130_fd_pr__res_high_po w=0.35 l=3000
XCCB car gb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSB gb vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRBB gb vr vssa sky130_fd_pr__res_high_po w=0.35 l=3000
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
* error amp: native pair (input common mode 0.65 to 0.9 V), PMOS mirror load, output into gp
* vlg: 0 V test hook in series with the amp's X input (a gate, so one injected voltage gives the loop gain)
vlg x xs 0
XA2 dl xs tail vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=3 ad=4 as=4 pd=20.8 ps=20.8
XA1 gp xref tail vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=3 ad=4 as=4 pd=20.8 ps=20.8
* short loads (L 0.5): their mirror pole stays above 500 MHz
XL2 dl dl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1 gp dl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* floating class-AB control (Monticelli): XCP/XCN between gp and gn, gates from the translinear replicas
* below; 2 pF ties gn to gp above the loop's crossover, where the N side would otherwise add a pole
XCPN gp gn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCN gp vbnc gn vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCP gn vbpc gp gp sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* translinear replicas: quiescent of MPR/MNR about 3.3 uA (outputs 66 uA), QP1/QN1 cascoded like MPR/MNR
XQN1 nq1 q2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XQN1C q2 vcnr nq1 vssa sky130_fd_pr__nfet_01v8_lvt w=9.9 l=0.5 ad=2.87 as=2.87 pd=20.38 ps=20.38
XQN2 vbnc vbnc q2 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP1 pq1 q1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 m=3 ad=4.06 as=4.06 pd=28.58 ps=28.58
XQP1C q1 vcpr pq1 pq1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XQP2 vbpc vbpc q1 q1 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loop compensation: 860 ohm + 5 pF (MOS capacitor, gz sits above V_T at every corner) on the gate node;
* nothing shunts X, so no signal current is lost there
XRG gp gz vssa sky130_fd_pr__res_high_po w=1 l=1.5
XCG vssa gz vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=5 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replicas (1/N), cascoded, drains on xr
XMPR pr gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPRC xr vcp pr pr sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNR nr gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* outputs (N = 20 x the replicas): P main V_DSAT about 0.15 V and N main 0.2 V at 1.3 mA
XMPO po gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 m=40 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPOC drv vcp po po sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNO no gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNOC drv vcn no vssa sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.5 m=20 ad=1.91 as=1.91 pd=13.78 ps=13.78
* snubber: the output has negative conductance above about 30 MHz, where the coil and the drv capacitance
* resonate; 1 kohm + 1 pF damps that tank and costs about 0.15 deg at 2 MHz
XRSN drv sn vssa sky130_fd_pr__res_high_po w=1 l=2
XCSN sn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* sense resistor R_S = 200 ohm at tt (heads included: 58.8 ohm of contact, 141 ohm of body)
XRS drv prip vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
* vcmc: not used inside (no DC current drawn)
.ends npx_driver

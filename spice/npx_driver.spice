* npx_driver: linear transconductance driver for the primary coil, i = -Gm v(car), Gm = 20 x 4 sqrt(K I0).
* Two n/p composites (Park-Schaumann) convert the AC-coupled carrier into I_X at their summing node X; a
* class-AB feedback output stage holds X and N = 20 scaled copies of its replicas drive drv through R_S.
*   composite A: native NMOS signal device (gate ga = car, DC vdda) over LVT PMOS (gate vrf, fixed);
*                I_A = f(Vc + v), sourced into X through a PMOS cascode.
*   composite B: native NMOS (gate vdda) over LVT PMOS signal device (gate gb = car, DC vrf);
*                I_B = f(Vc - v), folded by an NMOS mirror that pulls it out of X.
*   I_X = I_A - I_B = 4 K Vc v for square-law devices: the even parts cancel, so the pair is linear.
* X loop: X -> native error amp (cascoded) -> gp, and through a PMOS mirror at half ratio -> gn; the floating
*   class-AB pair between gp and gn -> replicas MPR/MNR, which return -I_X to X through a dummy load of 20 units
*   of R_S; outputs MPO/MNO (20x) give i = -20 I_X.
*   Type-2 loop: gp integrates on the output gates, X on 2.5 pF through 3.9 kohm (zero about 16 MHz).
* Third cut (docs/notes/driver-window.md, driver-class-ab.md, driver-cascode-bias.md, driver-phase-lead.md):
*   - outputs and replicas in strong inversion at idle (P W/L 18, N W/L 2.6) with a 224 uA idle at tt: the
*     class-AB transconductance then moves less than 2x over the cycle, which is what set HD3 before;
*   - output cascode gates driven by two slow servos (1.25 uA OTAs) that hold the outputs' main drains at the
*     replicas' (average V_DS equal): the output current no longer depends on the DC level of drv (window);
*     replica and output cascode gates have 1:20 decoupling so that drv and po couple into both alike;
*   - cascode gate biases from diodes that track the outputs' V_DSAT over the corners (standard-V_T PMOS,
*     long NMOS), X referred to the flip mirror's diode (yb) so that A's and B's cascodes see equal drains;
*   - a 0.5 pF + 50 kohm feed-forward from car into X: a lead that scales as 1/Gm and evens out the
*     corners' lag (phase spread).
* Fourth cut (docs/notes/driver-hot-headroom.md): at fast transistors and 125 C the LVT P outputs' V_T nears 0
*   and gp came within 0.1 V of vdda, where gp's current sources left saturation and the loop lost its gain.
*   - the error amp's X half is mirrored into gn: when gp runs out of room at the top the loop still drives the
*     class-AB pair through gn (mid-rail);
*   - gp's sources at L 2 and XL1 at 23 uA: less V_DSAT at gp;
*   - P outputs, replicas and their translinear reference at L 0.6 (W/L 18): less V_T roll-off, so gp sits lower
*     at ff and 125 C, and less V_ov at the peak, so it does not sit lower at the slow corners.
* Bias: ib (5 uA into the pin) -> XB0; every current here scales with ib, so Gm = 4 sqrt(K I0) follows a
* constant-gm bias.  Sizes are in microns (the kit's scale=1u); ad/as/pd/ps are given per finger.
* No test source inside: the X loop's gain is measured by benches/driver.sp through the error amp's other input
* (xref), from outside the cell.
.subckt npx_driver vdda vssa car ib drv prip vcmc
* ---------------- bias mirrors (unit 5 uA at W/L 2/2: long L for matching and output resistance) ----------------
XB0 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the mirrors' gate line ibf is ib through 1 Mohm into 9.8 pF (16 kHz): XB0's and npx_bias's current noise
* reached every mirror below, and through XB2 (the error amp's tail), XB3 (gn) and XB7 (gp's sources)
* the output gates, x20 (a third of the coil-current noise in the alias bands; docs/notes/driver-bias-noise.md)
XRIB ib ibf vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XCIB ibf vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* composite replica 10.5 uA: I0 about 140 uA at tt, i_peak centred between ss_cold and ff_cold (0.83 to 1.18 mA)
XB1 vcc ibf vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=2 m=2 ad=0.61 as=0.61 pd=4.78 ps=4.78
* error-amp tail: one W 19.6 device, 58 uA at tt (53 uA in the pair, 5 uA from the cascode-bias diode XCB3)
XB2 tail ibf vssa vssa sky130_fd_pr__nfet_01v8 w=19.6 l=2 ad=5.68 as=5.68 pd=39.78 ps=39.78
* floating class-AB pair: its current is what gn's sinks XB3 (10 uA) and XB3X (12 uA) take beyond the error
* amp's mirror current (XMO, 16 uA): about 6 uA at tt, which keeps XCP/XCN out of triode at ss_cold
XB3 gn ibf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3X gn ibf vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XB4 pb ibf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* translinear chains at 5 uA: replicas idle at about 11 uA and outputs at 224 uA (tt)
XB5 vbpc ibf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6 vcp ibf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7 pbw ibf vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gp's sources: W/L 20 at L 2 (less V_DSAT than at L 4, for gp's room at ff and 125 C; shorter still, their
* conductance lowered the loop's gain at 2 MHz)
XPB5 pbw pbw vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gp's sources and the error amp's load share one gate line: filtered like ibf (1 Mohm, 9.8 pF to vdda), so
* that XPB5's and XB7's noise does not push into gp through both at once
XRPW pbw pbwf vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XCPW vdda pbwf sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XPB1 gp pbwf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=2 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPB2 vbnc pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3 vcnf pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---------------- cascode gate biases (docs/notes/driver-cascode-bias.md) ----------------
* vcp: one standard-V_T PMOS diode at 2.5 uA. Its V_SG falls from 1.14 V (ss_cold) to 0.87 V (ss_hot) like the
* LVT outputs' V_SG + V_DSAT at the current peak, so main and cascode keep >= 0 V over V_DSAT at 1.2x everywhere
XCB2 vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
* vcn: a long NMOS diode (nearly flat over the corners, 0.93 to 1.04 V) plus 2.5 uA x 11 kohm; vcnf, 2.5 uA x
* 28 kohm higher, holds the flip mirror's V_DS (its narrow devices have a large V_DSAT)
XCB1 dn dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRTN1 vcnf vcn vssa sky130_fd_pr__res_high_po w=0.35 l=28
XRTN vcn dn vssa sky130_fd_pr__res_high_po w=0.35 l=10
XCDN vcn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDP vdda vcp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* filtered copies: vcnr (flip mirror cascodes), vcnq and vcpr (translinear reference cascodes, as the replicas')
XRFN vcnf vcnr vssa sky130_fd_pr__res_high_po w=0.35 l=50
XCFN vcnr vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRFQ vcn vcnq vssa sky130_fd_pr__res_high_po w=0.35 l=50
XCFQ vcnq vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRFP vcp vcpr vssa sky130_fd_pr__res_high_po w=0.35 l=50
XCFP vdda vcpr sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCDBN vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCDBP vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* ---------------- composite replica (1/15 of A and B): sets vr, the PMOS gate level for I0 ----------------
XRN vdda vdda sr vssa sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP vr vr sr sr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vrf, A's PMOS gate, is vr through 200 kohm into 9.8 pF (80 kHz): keeps the bias chain's noise off A's gate
XRF vr vrf vssa sky130_fd_pr__res_high_po w=0.35 l=200
XCVR vrf vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* composite cascode gate vcc = vr - 10.5 uA x 22 kohm: splits the room between the PMOS and its cascode
XRC vr vcc vssa sky130_fd_pr__res_high_po w=0.35 l=21
XCVC vcc vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---------------- composites: n devices identical, p devices identical, PMOS bodies on their sources ----------------
* native W/L 133 keeps V_GS small (headroom), PMOS W/L 120 at L 0.5 sets Vc; both in strong inversion at
* I0 so that the pair's own HD3 stays below -64 dBc at 1.2x drive (v about 50 mV at the gates)
XAN vdda ga sa vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=4 as=4 pd=20.8 ps=20.8
XAP ya vrf sa sa sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBN vdda vdda sb vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=4 as=4 pd=20.8 ps=20.8
XBP ybb gb sb sb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* equal cascodes, L 0.5 (W/L 300): half the drain and gate area of the second cut's L 1, so that X's own
* capacitance and the ya pole cost less phase; their drains sit at equal DC (X is referred to yb)
XACA x vcc ya ya sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 m=20 ad=2.17 as=2.17 pd=15.58 ps=15.58
XACB yb vcc ybb ybb sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 m=20 ad=2.17 as=2.17 pd=15.58 ps=15.58
* carrier coupling: 1.8 pF in, 3.2 pF shunt: about 0.46 of car at each signal gate; 3 Mohm bias resistors
XCCA car ga sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSA ga vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRBA ga vdda vssa sky130_fd_pr__res_high_po w=0.35 l=3000
XCCB car gb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSB gb vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRBB gb vrf vssa sky130_fd_pr__res_high_po w=0.35 l=3000
* flip mirror for I_B, cascoded 1:1 into X. W/L 18 (narrow): its diode voltage yb (0.76 to 0.81 V) is X's
* reference, high enough for the replicas' NMOS stack at ss_hot and low enough for A's cascode
XF1 nf1 yb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.5 m=4 ad=0.67 as=0.67 pd=5.18 ps=5.18
XF1C yb vcnr nf1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 nf2 yb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.5 m=4 ad=0.67 as=0.67 pd=5.18 ps=5.18
XF2C x vcnr nf2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---------------- X loop ----------------
* X reference: yb through 1 Mohm into 1.8 pF (90 kHz): X = yb at DC, so XACA/XACB and XF1C/XF2C see equal
* drains and I_A = I_B, i.e. no DC output current, at every corner
XRD1 yb xref vssa sky130_fd_pr__res_high_po w=0.35 l=1000
XCXR xref vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* error amp: native pair; XA1 (gate xref) pulls gp down against a current source, XA2 (gate X) feeds the
* mirror XMD/XMO that pushes half its current into gn: X up -> XA1 less and XA2 more current -> gp and gn up
* -> replicas take current out of X
XA2 nd2 x tail vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=3 ad=4 as=4 pd=20.8 ps=20.8
XA1 nd1 xref tail vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=3 ad=4 as=4 pd=20.8 ps=20.8
* cascodes on both sides; their gate cb sits a diode's V_GS above the tail (W/L 0.5: about 0.2 V of V_DS
* for the natives, the rest for XA1C when gp swings down at the P peak). XA2C gives XA2 the drain voltage of
* XA1: with XA2's drain on a high node the natives' output conductance would make a 56 mV offset between X and xref.
XA1C gp cb nd1 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA2C md cb nd2 vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3 cb cb tail vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 cb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: 23 uA at tt; with XPB1's 10 uA it meets XA1's 27 uA and the floating pair's 6 uA
XL1 gp pbwf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=88 l=2 m=2 ad=25.52 as=25.52 pd=176.58 ps=176.58
* mirror for XA2's half into gn, 2:1 in width (16 uA of 26 at tt: XMO's larger V_SD). W/L 16 at L 0.5: a low
* V_SG leaves XA2C its drain room, and md's pole stays far above the loop's crossover
XMD md md vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO gn md vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* floating class-AB control (Monticelli): XCP/XCN between gp and gn, gates from the translinear references
* below; 5 pF ties gn to gp (the N side tracked gp 10 % low at a few MHz with 2 pF and cost 4 deg of margin)
XCPN gp gn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCN gp vbnc gn vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCP gn vbpc gp gp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* translinear references: QP1/QN1 are 1.4 units each of MPR/MNR's two at 5 uA, cascoded like the replicas;
* 1.4 sets the outputs' idle to 224 uA at tt, which keeps the driver within its 0.9 mA supply budget
XQN1 nq1 q2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.22 ad=0.23 as=0.23 pd=2.18 ps=2.18
XQN1C q2 vcnq nq1 vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQN2 vbnc vbnc q2 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP1 pq1 q1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=15.12 l=0.6 ad=4.38 as=4.38 pd=30.82 ps=30.82
XQP1C q1 vcpr pq1 pq1 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XQP2 vbpc vbpc q1 q1 sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* loop compensation at X: 3.9 kohm + 2.5 pF (MIM), zero about 16 MHz
XRXC x xc vssa sky130_fd_pr__res_high_po w=1 l=10
XCXC xc vssa sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* phase lead: 0.5 pF from car into X through 50 kohm. At 2 MHz it adds 0.5 uA in quadrature to I_X (about
* 0.6 deg of lead at tt); the lead scales as 1/Gm, so it is largest at the slow corners where the composites
* and the loop lag most (phase spread 0.6 -> 0.4 deg). The 50 kohm keeps it off X above the loop's zero.
XCLD car xld sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRLD xld x vssa sky130_fd_pr__res_high_po w=0.35 l=50
* ---------------- replicas (1/N), cascoded, drains on xr ----------------
* strong inversion at idle (P W/L 18 at L 0.6, N W/L 2.6 at L 0.22; V_GS - V_T 0.06 V (P) and 0.11 V (N) at
* idle at tt), so the class-AB pair's gm_p + gm_n stays near constant up to the 1.2x peak
* (docs/notes/driver-class-ab.md); the N device is short so that its gm saturates at the peak (the N side set
* the loop's phase margin)
XMPR pr gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.6 m=2 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMPRC xr vcpx pr pr sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 m=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNR nr gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.22 m=2 ad=0.17 as=0.17 pd=1.72 ps=1.72
XMNRC xr vcnx nr vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the replica cascodes' gates are vcp/vcn through 1.5 Mohm with 1/20 of the outputs' decoupling: drv and the
* cascode sources couple into replica and output gates in the same proportion
XRIP vcp vcpx vssa sky130_fd_pr__res_high_po w=0.35 l=1500
XCDPX vdda vcpx sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XRIN vcn vcnx vssa sky130_fd_pr__res_high_po w=0.35 l=1500
XCDNX vcnx vssa sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* dummy load: the replicas' net current returns to X through N = 20 units of R_S in series, so xr - x is
* 20 R_S I_rep = R_S i: the replicas' drains swing like drv and match the outputs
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
* ---------------- outputs (N = 20 x the replicas) ----------------
* P main V_DSAT 0.17 to 0.27 V and N main 0.17 to 0.29 V at the 1.2x peak; wide cascodes (V_DSAT 0.08 to 0.19 V)
XMPO po gp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.6 m=40 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMPOC drv vcpo po po sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 m=40 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMNO no gn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.22 m=40 ad=0.17 as=0.17 pd=1.72 ps=1.72
XMNOC drv vcno no vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDPO vdda vcpo sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=20
XCDNO vcno vssa sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 m=20
* servos (docs/notes/driver-window.md): symmetrical OTAs at 1.25 uA compare the outputs' main drains with the
* replicas' and move the output cascode gates until the averages agree (integrator on the 10 pF above,
* unity gain near 0.3 MHz: slow against 2 MHz, fast against the window test's 0.75 us steps).
* P side: NMOS pair (inputs near vdda - 0.35 V), output range 0.2 V to vdda - 0.2 V; po up -> vcpo down
XSP1 sp1 po spt vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 sp2 pr spt vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPT spt ibf vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSP3 sp1 sp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 sp2 sp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5 sp3 sp1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP6 vcpo sp2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP7 sp3 sp3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP8 vcpo sp3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* N side: PMOS pair (inputs near 0.3 V, bodies on the tail), same structure; no up -> vcno down
XSN1 sn1 no snt snt sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2 sn2 nr snt snt sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNT snt pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 sn1 sn1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 sn2 sn2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN5 sn3 sn1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN6 vcno sn2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN7 sn3 sn3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN8 vcno sn3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* snubber: damps the tank of the coil and the drv capacitance above 30 MHz (docs/notes/driver-output-tank.md)
XRSN drv sn vssa sky130_fd_pr__res_high_po w=1 l=2
XCSN sn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* sense resistor R_S = 200 ohm at tt (heads included: 58.8 ohm of contact, 141 ohm of body)
XRS drv prip vssa sky130_fd_pr__res_high_po w=5.73 l=2.243
* vcmc: not used inside (no DC current drawn)
.ends npx_driver

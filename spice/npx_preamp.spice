* npx_preamp: pick-up preamplifier of Nowprox (SKY130, 1.62 to 1.98 V, -40 to 125 C)
*
* Capacitive-feedback amplifier around a fully differential folded-cascode OTA:
*   v(prep) - v(pren) = G (v(pup) - v(pun)),  G = C_IN / C_F = 8 (eight unit MIM capacitors to one);
*   7.81 at 100 kHz (finite loop gain), 7.73 at 2 MHz (27 C).
* The coil floats: pup and pun are biased to vcm through 100 kohm; C_IN blocks that DC level, so
* the feedthrough from the primary only moves the input common mode, which the OTA rejects.
* The DC path across each C_F is a MOS pseudo-resistor (1e12 ohm at 27 C, 1e10 ohm at 125 C): its
* high-pass corner (< 10 Hz) is far below 2 MHz and the preamp runs continuously, no reset.
* Bandwidth: loop crossover f_c = beta gm1 / (2 pi C_L), beta = C_F / (C_IN + C_F + C_gs) = 0.11,
* C_L = 3.5 pF load + 3.6 pF thick-oxide MOS capacitor (no MIM corner) + C_F, C_C, C_S, junctions.
* The phase lag at 2 MHz is atan(2 MHz / f_c); the coil's resonance with C_IN (35 MHz) lifts the
* -3 dB frequency to 1.2 to 1.3 f_c.
* The OTA currents come from a Widlar source referred to ib: they rise a little with temperature
* (against the fall of gm/Id) and follow ib only a third as much as a plain mirror would.
* Output common mode: switched-capacitor CMFB on phi_a / phi_b (4 MHz, non-overlapping):
*   phi_a: C_S charged to vcm - vbref;  phi_b: C_S across C_C (output to cmc); cmc drives the sinks.
*
* Loop-probe sources (0 V, 0 A; AC only when the instance parameters are set): Vpa, Vpb (Ipa, Ipb)
* break the differential loop between the summing nodes and the OTA gates, Vpc (Ipc) the CMFB loop
* between cmc and the sinks' gates, for Middlebrook double injection in benches/preamp.sp.
*
* Currents at 27 C (x1.03 at ss_hot, x0.83 at ss_cold): input devices 0.55 mA each, tail 1.09 mA,
* cascode branches 0.08 mA each, replica and bias 0.14 mA: 1.38 mA from vdda.
* Devices with their body at their source (XM1, XM2, XMR4, XMC2: LVT NMOS) sit in deep n-well.

.subckt npx_preamp vdda vssa pup pun prep pren vcm ib phi_a phi_b lpv=0 lpi=0 cpv=0 cpi=0

* ---- bias: Widlar source referred to ib -------------------------------------------------------
* MA takes ib (5 uA); MB has 24x its W/L and a source resistor RW: I(MB) R = n Vt ln(24 I(ib)/I(MB)),
* I_b = 11 uA at 27 C, rising with temperature; ib of 3.5 or 7 uA moves I_b by -11 or +11%.
XMA ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=11 ps=22
XMB vbp ib nw vssa sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=35 as=38 pd=265 ps=290
XRW nw vssa vssa sky130_fd_pr__res_high_po w=1.41 l=35
* ib decoupling (1 pF): keeps the reference node quiet and the first time step tame
XCDib ib vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* All mirrors are built of equal fingers, each carrying I_b:
*   PMOS finger 15.6/0.5 (lvt) over an 11 kohm source resistor (0.12 V): its noise current is about
*   half that of an undegenerated source in the same headroom;
*   sink finger 12/2 over 13.6 kohm (0.15 V), likewise; tail finger 1.5/0.5 (common mode only).
* Per side: top source 56 fingers, half tail 49, sink 7 (0.62, 0.54 and 0.08 mA at 27 C).
* reference fingers are cascoded like the fingers they set, so that their V_DS match (ratio errors
* of a few % in the top sources or the tail would move the sink current by tens of %)
XMP0 dp0 vbp sp0 vdda sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 ad=4.5 as=4.5 pd=32 ps=32
XMC0 vbp vbpc dp0 vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
XRP0 vdda sp0 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2
* tail reference: one PMOS finger into one tail finger (diode)
XMP1 dp1 vbp sp1 vdda sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 ad=4.5 as=4.5 pd=32 ps=32
XMC1 vbn vbpc dp1 vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
* tail diode below a 1/49 copy of an input device (gate at vcm): its V_DS is the tail's
XMC2 vbn vcm sn0 sn0 sky130_fd_pr__nfet_01v8_lvt w=16.3 l=0.3 nf=2 ad=2.4 as=4.7 pd=19 ps=38
XMN0 sn0 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.6 ps=3.6
XRP1 vdda sp1 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2
* CMFB reference vbref: a 1/7 replica of one folded branch leaves I_b for one sink finger (diode):
* 8 top fingers through a cascode, 7 tail fingers below a replica input device with its gate at vcm
* (so that the tail replica sits at the tail's V_DS); vbref is then the gate voltage at which the
* sinks take what the top sources leave, systematic mirror errors included
XMR1 rf vbp srr vdda sky130_fd_pr__pfet_01v8_lvt w=124.8 l=0.5 nf=8 ad=18 as=20 pd=140 ps=150
XRR1 vdda srr vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=8
XMR2 vbref vbpc rf vdda sky130_fd_pr__pfet_01v8_lvt w=457 l=0.5 nf=40 ad=66 as=69 pd=500 ps=520
XMR4 vbref vcm rt rt sky130_fd_pr__nfet_01v8_lvt w=114.3 l=0.3 nf=11 ad=16.5 as=18 pd=128 ps=136
XMR3 rt vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10.5 l=0.5 nf=7 ad=1.5 as=1.7 pd=14 ps=16
XMN2 vbref vbref snr vssa sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.5 as=3.5 pd=25 ps=25
XRN2 snr vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7
* NMOS cascode gate: vbnc = V_GS(cascode copy) + I_b R_z, so the sinks' drains sit at I_b R_z
* (0.37 V = 0.15 V over R9 + 0.22 V across M9), tracking the resistors over corners
XMP3 dp3 vbp sp3 vdda sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 ad=4.5 as=4.5 pd=32 ps=32
XRP3 vdda sp3 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2
XMC3 vbnc vbpc dp3 vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
XMN3 vbnc vbnc zn3 vssa sky130_fd_pr__nfet_01v8 w=5.7 l=0.3 ad=1.7 as=1.7 pd=13 ps=13
XRN3 zn3 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=70
* PMOS cascode gate: vbpc = vdd - I_b R_y - V_SG(cascode copy), so the fold nodes sit at
* vdd - I_b R_y (0.27 V = 0.12 V over R3 + 0.15 V across M3; the PMOS cascodes keep 0.2 V at the
* positive output peak at 1.62 V)
XMN1 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMP4 vbpc vbpc yp4 vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
XRP4 vdda yp4 vssa sky130_fd_pr__res_high_po w=0.69 l=50

* ---- OTA: folded cascode, NMOS input ----------------------------------------------------------
* tail: 98 fingers, 1.09 mA at V_DS down to 0.22 V (ss_cold)
XMT tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=147 l=0.5 nf=98 ad=21 as=22 pd=200 ps=202
* input pair: LVT in deep n-well, body at the tail, weak to moderate inversion (gm/Id of 22 at 27 C):
* 12 mS each (10 mS at ss_hot) for 3.5 nV/rtHz at the pick-up; they make 80% of the noise.
* Vgs 0.59 V leaves the tail 0.22 V at ss_cold, where the input common mode is vdd/2 = 0.81 V
XM1 fa ga tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=116 as=119 pd=880 ps=900
XM2 fb gb tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=116 as=119 pd=880 ps=900
* top sources: 56 degenerated fingers, 0.62 mA
XM3 fa vbp s3 vdda sky130_fd_pr__pfet_01v8_lvt w=873.6 l=0.5 nf=56 ad=127 as=131 pd=930 ps=960
XR3 vdda s3 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=56
XM4 fb vbp s4 vdda sky130_fd_pr__pfet_01v8_lvt w=873.6 l=0.5 nf=56 ad=127 as=131 pd=930 ps=960
XR4 vdda s4 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=56
* PMOS cascodes (0.08 mA), wide: V_DSAT of 0.08 V (output swing at 1.62 V) and a gm that keeps most
* of the signal current out of the fold node's 2 kohm: M1 pulls pren down
XM5 pren vbpc fa vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
XM6 prep vbpc fb vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
* NMOS cascodes and sinks (7 degenerated fingers); the sinks' gate is the CMFB output
XM7 pren vbnc na vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=7.3 pd=46 ps=58
XM8 prep vbnc nb vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=7.3 pd=46 ps=58
XM9 na cmg s9 vssa sky130_fd_pr__nfet_01v8 w=84 l=2 nf=7 ad=12 as=14 pd=92 ps=102
XR9 s9 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7 m=7
XM10 nb cmg s10 vssa sky130_fd_pr__nfet_01v8 w=84 l=2 nf=7 ad=12 as=14 pd=92 ps=102
XR10 s10 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7 m=7

* ---- feedback network ------------------------------------------------------------------------
* unit MIM capacitor 27.2 x 27.2 um, 1.5 pF; C_IN is eight units, C_F one
XCIa pup sa sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=8
XCFa sa pren sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCIb pun sb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=8
XCFb sb prep sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* pseudo-resistors across C_F: two diode-connected PMOS back to back, wells at their outer ends
XPRa1 ra ra sa sa sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPRa2 ra ra pren pren sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPRb1 rb rb sb sb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPRb2 rb rb prep prep sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* loop-probe points (differential loop)
Vpa sa ga dc 0 ac {lpv}
Vpb sb gb dc 0 ac {lpv} 180
Ipa vssa ga dc 0 ac {lpi}
Ipb vssa gb dc 0 ac {lpi} 180
* coil bias: 100 kohm to vcm (its noise current into the 31 ohm coil is 0.02 nV/rtHz)
XRBa pup vcm vssa sky130_fd_pr__res_high_po w=0.35 l=99.3
XRBb pun vcm vssa sky130_fd_pr__res_high_po w=0.35 l=99.3
* output load that sets the bandwidth: thick-oxide native NMOS capacitors, strongly inverted
* (V_GS = output level, 0.66 V or more, V_T about 0): 3.6 pF per side, no MIM corner spread
XCLa vssa pren vssa vssa sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 nf=1 ad=26 as=26 pd=92 ps=92 m=18
XCLb vssa prep vssa vssa sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 nf=1 ad=26 as=26 pd=92 ps=92 m=18

* ---- switched-capacitor CMFB ------------------------------------------------------------------
* C_C (1 pF) senses the outputs continuously; C_S (0.5 pF) refreshes its charge each cycle
XCCa prep cmc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCCb pren cmc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSa tsa bsa sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCSb tsb bsb sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* phase inverters for the PMOS halves of the transmission gates
XIAp phi_an phi_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XIAn phi_an phi_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XIBp phi_bn phi_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XIBn phi_bn phi_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* all switches are LVT transmission gates: at 1.62 V and -40 C every switched node sits near mid-rail
* (0.7 to 1 V), where a single regular-V_T device hardly conducts
* phi_a: top plates to vcm, bottom plates to vbref
XSA1n tsa phi_a vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSA1p tsa phi_an vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSA2n bsa phi_a vbref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSA2p bsa phi_an vbref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSB1n tsb phi_a vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSB1p tsb phi_an vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSB2n bsb phi_a vbref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSB2p bsb phi_an vbref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
* phi_b: top plates to the outputs, bottom plates to cmc
XSA3n tsa phi_b prep vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSA3p tsa phi_bn prep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSA4n bsa phi_b cmc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSA4p bsa phi_bn cmc vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSB3n tsb phi_b pren vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSB3p tsb phi_bn pren vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XSB4n bsb phi_b cmc vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSB4p bsb phi_bn cmc vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
* cmc leak to vbref (pseudo-resistor): defines cmc at power-up and in the DC operating point
* (LVT: 4e7 ohm at 125 C to 1e12 ohm at -40 C, against the 500 kohm of the switched C_S)
XPRc1 rc rc cmc cmc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPRc2 rc rc vbref vbref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* loop-probe point (CMFB loop)
Vpc cmc cmg dc 0 ac {cpv}
Ipc vssa cmg dc 0 ac {cpi}
.ends npx_preamp

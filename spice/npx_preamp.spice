* npx_preamp: pick-up preamplifier of Nowprox (SKY130, 1.62 to 1.98 V, -40 to 125 C)
*
* Capacitive-feedback amplifier around a fully differential folded-cascode OTA:
*   v(prep) - v(pren) = G (v(pup) - v(pun)),  G = C_IN / C_F = 8 (24 unit MIM capacitors to 3).
* The coil floats: pup and pun are biased to vcm through 100 kohm; C_IN blocks that DC level, so
* the feedthrough from the primary only moves the input common mode, which the OTA rejects.
* The DC path across each feedback branch is a MOS pseudo-resistor (1e12 ohm at 27 C, 1e10 ohm at
* 125 C): its high-pass corner (< 10 Hz) is far below 2 MHz and the preamp runs continuously, no reset.
*
* Bandwidth and lag (docs/notes/preamp-bandwidth-spread.md). The loop gain crosses over at
* f_c = beta gm1 / (2 pi C_L): beta = C_F / (C_IN + C_F + C_gs) = 0.1, gm1 = 13 mS, C_L = 13.6 pF MOS
* + 3.5 pF load + C_F's path and junctions. gm1 comes from a PTAT current over res_high_po (bias
* below), so f_c goes as 1/R: R_high_po is +-14% over corners and +0.05%/K, and f_c spreads 1.45:1
* (6.1 MHz at ss_hot to 8.9 MHz at ff_cold). The closed-loop lag at 2 MHz is 2 pi f (1/(2 pi f_c)
* - R_F C_F): R_F (1.8 kohm, res_high_po) in series with each C_F puts a zero at 19 MHz into the
* closed-loop gain, a lead that grows with R as the loop's lag does, so the lag is 7.6 to 9.8 deg
* (spread 2.2 deg) where the same loop without R_F lags 10 to 14 deg. The -3 dB
* frequency is 12.9 (ss_hot) to 18 MHz (ff_cold): the 15 MHz edge of the plan's window is given up
* at ff_cold (noise bandwidth: noise x sqrt(f_3dB) is lowest there), because a C_L large enough
* for it needs more current than the 1.6 mA budget to keep compression under 0.1%.
* R_F adds 4kT R_F at the output: 0.9 nV/rtHz at the pick-up at ss_hot, in quadrature with 3.2.
*
* Output common mode: continuous-time CMFB in place of the architecture's SC CMFB
* (docs/notes/preamp-cmfb-op.md): C_C (1 pF) from each output to cmc carries the common mode to the
* sinks' gates at high frequency, as the SC CMFB's C_C did; a slow transconductor compares the
* outputs' resistive mid-point cms with vcm and integrates the error on cmc. That defines the output
* common mode in a plain operating point (no clock, no refresh transient) and holds it within 3.2 mV
* of vcm at every corner. The phases phi_a and phi_b are not used (ports kept for the level above).
*
* Loop-probe sources (0 V, 0 A; AC only when the instance parameters are set): Vpa, Vpb (Ipa, Ipb)
* break the differential loop between the summing nodes and the OTA gates, Vpc (Ipc) the CMFB loop
* between cmc and the sinks' gates, for Middlebrook double injection in benches/preamp.sp.
*
* Currents at 27 C (ib = 5.06 uA): I_b = 12.5 uA; input devices 0.62 mA each, tail 1.24 mA, cascode
* branches 0.14 mA each, bias and CMFB 0.07 mA: 1.59 mA from vdda (1.17 at ss_cold, 1.63 at ss_hot,
* 1.65 at ff_cold). Devices with their body at their source (XM1, XM2, XMC2: LVT NMOS) sit in deep
* n-well. 38 MOS instances (36 transistors, 2 MOS capacitors); the first cut had 57.

.subckt npx_preamp vdda vssa pup pun prep pren vcm ib phi_a phi_b lpv=0 lpi=0 cpv=0 cpi=0

* ---- bias: self-biased PTAT current I_b --------------------------------------------------------
* MA (diode) takes ib plus one copy of I_b (XMPF); MB has 24x its W/L and a source resistor RW:
*   I_b R_W = n Vt ln(24 (ib + I_b) / I_b),
* a beta multiplier in weak inversion: I_b = 12.5 uA at 27 C, about T / R_W (9.2 uA at ss_cold,
* 12.8 at ss_hot, 13.1 at ff_cold), so that gm1 / C_L goes as 1 / R_W and not also as 1/T. ib starts
* it and makes a third of MA's current: I_b follows ib to the power 0.1 (npx_bias gives 3.38 uA at
* ss_cold, where a mirror of ib would starve the input pair).
XMA ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=11 ps=22
XMB vbp ib nw vssa sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=35 as=38 pd=265 ps=290
XRW nw vssa vssa sky130_fd_pr__res_high_po w=1.41 l=50
* the copy of I_b fed back into MA: one PMOS finger with its cascode, like every reference finger
XMPF dpf vbp spf vdda sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 ad=4.5 as=4.5 pd=32 ps=32
XMCF ib vbpc dpf vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
XRPF vdda spf vssa sky130_fd_pr__res_high_po w=0.69 l=22.2
* ib decoupling (1 pF): keeps the reference node quiet and the first time step tame
XCDib ib vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* All mirrors are built of equal fingers, each carrying I_b:
*   PMOS finger 15.6/0.5 (lvt) over an 11 kohm source resistor (0.12 V): its noise current is about
*   half that of an undegenerated source in the same headroom;
*   sink finger 12/2 over 13.6 kohm (0.15 V), likewise; tail finger 1.5/0.5 (common mode only).
* Per side: top source 61 fingers, half tail 49, sink 12 (0.76, 0.62 and 0.14 mA at 27 C).
* reference fingers are cascoded like the fingers they set, so that their V_DS match (ratio errors
* of a few % in the top sources or the tail would move the sink current by tens of %)
* vbp: the PMOS reference finger, diode-connected through its cascode, takes I_b from MB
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
* tail: 98 fingers (1.24 mA at 27 C), at V_DS down to 0.23 V (ss_cold)
XMT tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=147 l=0.5 nf=98 ad=21 as=22 pd=200 ps=202
* input pair: LVT in deep n-well, body at the tail, weak to moderate inversion (gm/Id of 22 at 27 C):
* 13.4 mS each (11.2 mS at ss_hot) for 3.5 nV/rtHz at the pick-up; they make 65% of the noise.
* Vgs 0.59 V leaves the tail 0.22 V at ss_cold, where the input common mode is vdd/2 = 0.81 V
XM1 fa ga tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=116 as=119 pd=880 ps=900
XM2 fb gb tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=116 as=119 pd=880 ps=900
* top sources: 61 degenerated fingers (0.76 mA at 27 C)
XM3 fa vbp s3 vdda sky130_fd_pr__pfet_01v8_lvt w=951.6 l=0.5 nf=61 ad=138 as=143 pd=1013 ps=1046
XR3 vdda s3 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=61
XM4 fb vbp s4 vdda sky130_fd_pr__pfet_01v8_lvt w=951.6 l=0.5 nf=61 ad=138 as=143 pd=1013 ps=1046
XR4 vdda s4 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=61
* PMOS cascodes (0.14 mA), wide: V_DSAT of 0.08 V (output swing at 1.62 V) and a gm that keeps most
* of the signal current out of the fold node's 2 kohm: M1 pulls pren down
XM5 pren vbpc fa vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
XM6 prep vbpc fb vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
* NMOS cascodes and sinks (12 degenerated fingers): 0.14 mA against the 40 uA peak that C_L takes
* at 0.3 V output peak (84 uA and 0.095% compression at ss_cold); the sinks' gate cmg is the CMFB
* output
XM7 pren vbnc na vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=7.3 pd=46 ps=58
XM8 prep vbnc nb vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=7.3 pd=46 ps=58
XM9 na cmg s9 vssa sky130_fd_pr__nfet_01v8 w=144 l=2 nf=12 ad=21 as=24 pd=158 ps=175
XR9 s9 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7 m=12
XM10 nb cmg s10 vssa sky130_fd_pr__nfet_01v8 w=144 l=2 nf=12 ad=21 as=24 pd=158 ps=175
XR10 s10 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7 m=12

* ---- feedback network ------------------------------------------------------------------------
* unit MIM capacitor 27.2 x 27.2 um, 1.5 pF; C_IN is 24 units (36 pF), C_F three (4.5 pF) with R_F in
* series: three times the first cut's, so that R_F, for a given lead R_F C_F, makes 0.6x the noise
* (the coil's resonance with C_IN moves to 17 MHz)
XCIa pup sa sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=24
XCFa sa rfa sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=3
XRFa rfa pren vssa sky130_fd_pr__res_high_po w=2 l=10
XCIb pun sb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=24
XCFb sb rfb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=3
XRFb rfb prep vssa sky130_fd_pr__res_high_po w=2 l=10
* pseudo-resistors across each feedback branch: two diode-connected PMOS back to back, wells at their
* outer ends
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
* (V_GS = output level, 0.66 V or more, V_T about 0): 13.6 pF per side, no MIM corner spread
XCLa vssa pren vssa vssa sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 nf=1 ad=26 as=26 pd=92 ps=92 m=54
XCLb vssa prep vssa vssa sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 nf=1 ad=26 as=26 pd=92 ps=92 m=54

* ---- continuous-time CMFB -----------------------------------------------------------------------
* fast path: C_C (1 pF) from each output to cmc; with the sinks' gates (about 4 pF) it passes a third
* of the output common mode to cmg; the CMFB loop crosses over at 1.9 to 2.7 MHz (PM 61 to 84 deg)
XCCa prep cmc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCCb pren cmc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* sense: the outputs' mid-point through 2 x 280 kohm (0.1% gain loss at 2 MHz, noise common-mode)
XRSa prep cms vssa sky130_fd_pr__res_high_po w=0.35 l=300
XRSb pren cms vssa sky130_fd_pr__res_high_po w=0.35 l=300
* slow path: transconductor from cms - vcm into cmc, about 25 uS (its zero, g / C at cmc, near
* 0.7 MHz, under the loop's crossover): an LVT pair of 2.5 to 4.2 uA a side (two tails of a quarter
* tail finger each), source-degenerated by RQ (65 kohm) between the sources, no DC drop; PMOS mirror
* load, output on cmc (0.82 to 0.90 V over corners). Long devices (pair L = 2 um, mirror L = 4 um)
* for output resistance: the slow loop's DC gain leaves the output common mode within 3.2 mV of vcm.
XMQ1 qa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMQ2 qb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.7 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRQ qa qb vssa sky130_fd_pr__res_high_po w=0.35 l=70
XMQa da cms qa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
XMQb cmc vcm qb vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
XMQ3 da da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMQ4 cmc da vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
* loop-probe point (CMFB loop)
Vpc cmc cmg dc 0 ac {cpv}
Ipc vssa cmg dc 0 ac {cpi}
.ends npx_preamp

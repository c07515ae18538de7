* npx_preamp: pick-up preamplifier of Nowprox (SKY130, 1.62 to 1.98 V, -40 to 125 C)
*
* Capacitive-feedback amplifier around a fully differential folded-cascode OTA:
*   v(prep) - v(pren) = G (v(pup) - v(pun)),  G = C_IN / C_F = 8 (24 unit MIM capacitors to 3).
* The coil floats: pup and pun are biased to vcm through 100 kohm; C_IN blocks that DC level, so
* the feedthrough from the primary only moves the input common mode, which the OTA rejects.
* The DC path across each feedback branch is a MOS pseudo-resistor (1e12 ohm at 27 C, 1e10 ohm at
* 125 C): its high-pass corner (< 10 Hz) is far below 2 MHz and the preamp runs continuously.
*
* Bandwidth and lag (docs/notes/preamp-bandwidth-spread.md). The loop gain crosses over at
* f_c = beta gm1 / (2 pi C_L): beta = C_F / (C_IN + C_F + C_gs) = 0.1, gm1 = 13 mS, C_L = 13.6 pF MOS
* + 3.5 pF load + C_F's path and junctions. gm1 comes from a PTAT current over res_high_po (bias
* below), so f_c goes as 1/R: R_high_po is +-14% over corners and +0.05%/K, and f_c spreads 1.45:1
* (6.1 MHz at ss_hot to 8.9 MHz at ff_cold). The closed-loop lag at 2 MHz is 2 pi f (1/(2 pi f_c)
* - R_F C_F): R_F (1.8 kohm, res_high_po) in series with each C_F puts a zero at 19 MHz into the
* closed-loop gain, a lead that grows with R as the loop's lag does, so the lag is 7.8 to 10.1 deg
* where the same loop without R_F lags 10 to 14 deg. The -3 dB
* frequency is 12.6 (ss_hot) to 17.6 MHz (ff_cold): the 15 MHz edge of the plan's window is given up
* at ff_cold (noise bandwidth: noise x sqrt(f_3dB) is lowest there), because a C_L large enough
* for it needs more current than the 1.6 mA budget to keep compression under 0.1%.
* R_F adds 4kT R_F at the output: 0.9 nV/rtHz at the pick-up at ss_hot, in quadrature with 3.2.
*
* Output common mode: switched-capacitor CMFB (the specification's), phi_a / phi_b from npx_clkgen
* (4 MHz, non-overlapping): C_C (1 pF) from each output to cmc, the sinks' gates; C_S (0.25 pF, two)
* charged to vcm - vbref in phi_a and laid across C_C in phi_b. vbref comes from a replica of one folded
* branch at 1/24 scale that hangs on the main tail node, so that the sinks' needed gate voltage is
* tracked with the mirrors' ratio errors, and low-pass filtered before the switches.
* Operating point (docs/notes/preamp-sc-cmfb.md): an SC CMFB has no DC path to cmc, so a plain
* operating point leaves the output common mode undefined (docs/notes/preamp-cmfb-op.md). rsti, the
* integrators' reset from npx_clkgen (high from power-up until the phase aligner locks), holds the
* outputs at vcm and cmc at vbref: the operating point is defined and C_C and C_S hold the steady-state
* charge vcm - vbref when the reset is released.
* No test source in the cell: benches/preamp.sp measures both loops at the output pins (Blackman).
*
* Currents at 27 C (ib = 5.06 uA): I_b = 12.5 uA; input devices 0.6 mA each, tail 1.22 mA (two of its 98
* fingers for the replica), cascode branches 0.15 mA each, bias and replica 0.09 mA: 1.59 mA from vdda
* (1.17 at ss_cold, 1.63 at ss_hot, 1.65 at ff_cold; benches/preamp.sp).
* Devices with their body at their source (XM1, XM2, XMC2, XMRI: LVT NMOS) sit in deep n-well.
* The phase and reset inverters' outputs carry 5 fF estimated wire loads (no layout yet).

.subckt npx_preamp vdda vssa pup pun prep pren vcm ib phi_a phi_b rsti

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
* Per side: top source 60 fingers, half tail 48, sink 12 (0.75, 0.6 and 0.15 mA at 27 C).
* reference fingers are cascoded like the fingers they set, so that their V_DS match (ratio errors
* of a few % in the top sources or the tail would move the sink current by tens of %)
* vbp: the PMOS reference finger, diode-connected through its cascode, takes I_b from MB
XMP0 dp0 vbp sp0 vdda sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 ad=4.5 as=4.5 pd=32 ps=32
XMC0 vbp vbpc dp0 vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
XRP0 vdda sp0 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2
* tail reference: one PMOS finger into one tail finger (diode)
XMP1 dp1 vbp sp1 vdda sky130_fd_pr__pfet_01v8_lvt w=15.6 l=0.5 ad=4.5 as=4.5 pd=32 ps=32
XMC1 vbn vbpc dp1 vdda sky130_fd_pr__pfet_01v8_lvt w=57.1 l=0.5 nf=6 ad=8.3 as=9.6 pd=64 ps=74
* tail diode below a 1/48 copy of an input device (gate at vcm): its V_DS is the tail's
XMC2 vbn vcm sn0 sn0 sky130_fd_pr__nfet_01v8_lvt w=16.7 l=0.3 nf=2 ad=2.4 as=4.8 pd=19 ps=39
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
* Start-up of the cascode bias (docs/notes/preamp-bias-startup.md). The loop XMC1, XMN0, XMN1, XMP4 has a
* second state that carries no current: vbpc at vdda turns every reference cascode off, so ib's PTAT core
* cannot reach vbp, vbn stays at 0 V and XMN1 never pulls vbpc down. su is held high by a weak pull-up while
* vbn is at 0 V and then XMSU3 pulls vbpc down, turning the cascodes on whatever current flows; once the
* tail reference conducts, XMSU2 (a tail finger's copy on vbn, I_b) pulls su to vssa and XMSU3 is off
* (V_GS = 0): the start-up carries the pull-up's current only, under 1 uA.
XMSU1a su vssa su1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ weak pull-up: three
XMSU1b su1 vssa su2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ L = 20 um in series,
XMSU1c su2 vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ < 1 uA at ff_cold
XMSU2 su vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ copy of a tail finger: I_b >> pull-up
XMSU3 vbpc su vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ pulls vbpc down while su is high
XCSU su vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                            $ 50 fF: su follows a fast ramp up

* ---- OTA: folded cascode, NMOS input ----------------------------------------------------------
* tail: 98 fingers (1.22 mA at 27 C), at V_DS down to 0.23 V (ss_cold): 48 for each input device, two
* for the CMFB replica's input device (vbref, below), which shares the tail node
XMT tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=147 l=0.5 nf=98 ad=21 as=22 pd=200 ps=202
* input pair: LVT in deep n-well, body at the tail, weak to moderate inversion (gm/Id of 22 at 27 C):
* 13.4 mS each (11.2 mS at ss_hot) for 3.5 nV/rtHz at the pick-up; they make 65% of the noise.
* Vgs 0.59 V leaves the tail 0.22 V at ss_cold, where the input common mode is vdd/2 = 0.81 V
XM1 fa sa tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=116 as=119 pd=880 ps=900
XM2 fb sb tail tail sky130_fd_pr__nfet_01v8_lvt w=800 l=0.3 nf=80 ad=116 as=119 pd=880 ps=900
* top sources: 60 degenerated fingers (0.75 mA at 27 C); 60 : 48 : 12 is 5 : 4 : 1, the replica's ratio (CMFB)
XM3 fa vbp s3 vdda sky130_fd_pr__pfet_01v8_lvt w=936 l=0.5 nf=60 ad=136 as=140 pd=996 ps=1029
XR3 vdda s3 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=60
XM4 fb vbp s4 vdda sky130_fd_pr__pfet_01v8_lvt w=936 l=0.5 nf=60 ad=136 as=140 pd=996 ps=1029
XR4 vdda s4 vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=60
* PMOS cascodes (0.14 mA), wide: V_DSAT of 0.08 V (output swing at 1.62 V) and a gm that keeps most
* of the signal current out of the fold node's 2 kohm: M1 pulls pren down
XM5 pren vbpc fa vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
XM6 prep vbpc fb vdda sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60 pd=440 ps=450
* NMOS cascodes and sinks (12 degenerated fingers): 0.14 mA against the 40 uA peak that C_L takes
* at 0.3 V output peak (84 uA and 0.095% compression at ss_cold); the sinks' gate cmc is the CMFB
* output
XM7 pren vbnc na vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=7.3 pd=46 ps=58
XM8 prep vbnc nb vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=7.3 pd=46 ps=58
XM9 na cmc s9 vssa sky130_fd_pr__nfet_01v8 w=144 l=2 nf=12 ad=21 as=24 pd=158 ps=175
XR9 s9 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7 m=12
XM10 nb cmc s10 vssa sky130_fd_pr__nfet_01v8 w=144 l=2 nf=12 ad=21 as=24 pd=158 ps=175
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
* coil bias: 100 kohm to vcm (its noise current into the 31 ohm coil is 0.02 nV/rtHz)
XRBa pup vcm vssa sky130_fd_pr__res_high_po w=0.35 l=99.3
XRBb pun vcm vssa sky130_fd_pr__res_high_po w=0.35 l=99.3
* output load that sets the bandwidth: thick-oxide native NMOS capacitors, strongly inverted
* (V_GS = output level, 0.66 V or more, V_T about 0): 13.6 pF per side, no MIM corner spread
XCLa vssa pren vssa vssa sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 nf=1 ad=26 as=26 pd=92 ps=92 m=54
XCLb vssa prep vssa vssa sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 nf=1 ad=26 as=26 pd=92 ps=92 m=54

* ---- switched-capacitor CMFB (phi_a, phi_b: 4 MHz, non-overlapping) ----------------------------
* C_C (1 pF) from each output to cmc, the sinks' gates, senses the output common mode continuously;
* C_S (0.25 pF, two) is charged to vcm - vbref in phi_a and laid across C_C in phi_b, so that in steady
* state V(cmc) - V_out,cm = vbref - vcm: the output common mode sits at vcm when vbref is the gate
* voltage the sinks need. C_S / (C_S + C_C) = 1/5 of C_C's error is taken away each cycle. C_S is small
* because its top plate, left at vcm in phi_a, meets the output's full signal in phi_b: a glitch of
* C_S / C_out of the swing that the OTA takes back less linearly at the peaks (0.5 pF: 0.107% compression
* at ss_cold, 0.25 pF: 0.095%).
XCCa prep cmc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCCb pren cmc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSa tsa bsa sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCSb tsb bsb sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
* phase and reset inverters for the PMOS halves of the transmission gates
XIAp phi_an phi_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XIAn phi_an phi_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XIBp phi_bn phi_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XIBn phi_bn phi_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XIRp rstin rsti vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XIRn rstin rsti vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* estimated wire loads of the inverted phase lines (about 50 um of metal 1 each)
Cwa phi_an vssa 5f
Cwb phi_bn vssa 5f
Cwr rstin vssa 5f
* all switches are LVT transmission gates: at 1.62 V and -40 C every switched node sits near mid-rail
* (0.7 to 1 V), where a single regular-V_T device hardly conducts (docs/notes/preamp-cmfb-switches.md)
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
* Reset (rsti high: the integrators' reset, from power-up until the phase aligner locks): the outputs are
* held at vcm and cmc at vbref, so that a plain operating point is defined and C_C (and C_S, through
* either phase) start with the steady-state charge vcm - vbref. The output switches are twice as wide:
* they carry the branches' residual imbalance while held.
XRCn cmc rsti vbref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XRCp cmc rstin vbref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XROan prep rsti vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XROap prep rstin vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRObn pren rsti vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XRObp pren rstin vcm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
* vbref: a replica of one folded branch at 1/24 of a side (60 : 48 : 12 = 5 : 4 : 1, in half fingers):
* five half top fingers (7.8/0.5 over 2 x 11 kohm: the fingers' current density and drop) feed a 1/24
* copy of an input device (gate at vcm) on the main tail node, so it takes 2 of the tail's 98 fingers at
* the pair's V_DS; the rest goes through 1/24 copies of the PMOS and NMOS cascodes into a half sink finger
* (6/2 over 2 x 13.6 kohm) diode-connected through its cascode (vbr). vbr is the sinks' gate voltage at
* which they take what the top sources leave over the tail, with the mirrors' ratio errors (5 times
* amplified in the difference) the same as the branch's, to about 0.4% of a finger's current (5 to 10 mV
* of gate voltage). The replica's gate at vcm does the rest: the tail follows the pair's gates, which sit
* at the output common mode at DC (pseudo-resistors), so an output common mode off vcm moves vbr by about
* 28 times as much, the other way, and the refresh's steady state divides the replica's error by about 29.
* Above a few Hz the gates follow the output only through C_F (11%), and the refresh over-corrected
* (-0.4 of the error per cycle) with vbr on the switches directly; R_VB (1 Mohm) and C_VB (10 pF) keep
* that path under 16 kHz, far below the refresh's own 0.3 MHz (docs/notes/preamp-sc-cmfb.md).
XMRT rf vbp srt vdda sky130_fd_pr__pfet_01v8_lvt w=39 l=0.5 nf=5 ad=5.7 as=6.8 pd=43 ps=52
XRRTa vdda srx vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=5
XRRTb srx srt vssa sky130_fd_pr__res_high_po w=0.69 l=22.2 m=5
XMRI rf vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=33.3 l=0.3 nf=3 ad=4.8 as=6.4 pd=37 ps=48
XMRP vbr vbpc rf vdda sky130_fd_pr__pfet_01v8_lvt w=16.7 l=0.5 nf=2 ad=2.4 as=4.8 pd=19 ps=38
XMRN vbr vbnc rs vssa sky130_fd_pr__nfet_01v8 w=1.67 l=0.3 ad=0.48 as=0.48 pd=3.9 ps=3.9
XMRS rs vbr rsr vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRRSa rsr rsx vssa sky130_fd_pr__res_high_po w=0.69 l=27.7
XRRSb rsx vssa vssa sky130_fd_pr__res_high_po w=0.69 l=27.7
* R_VB: four 265 um strips in series; C_VB also takes the C_S bottom plates' kicks
XRVB1 vbr rv1 vssa sky130_fd_pr__res_high_po w=0.35 l=265
XRVB2 rv1 rv2 vssa sky130_fd_pr__res_high_po w=0.35 l=265
XRVB3 rv2 rv3 vssa sky130_fd_pr__res_high_po w=0.35 l=265
XRVB4 rv3 vbref vssa sky130_fd_pr__res_high_po w=0.35 l=265
XCVB vbref vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends npx_preamp

* npx_ota: fully differential two-stage Miller OTA with continuous-time CMFB (integrators 1 and 2).
*
* Stage 1: LVT NMOS pair (m1/m2) with NMOS cascodes (m1c/m2c) into long PMOS loads (m3/m4). The loads'
*   gates sit at cm1, the midpoint of two 500 kohm poly resistors across the stage-1 outputs: a diode for
*   common mode, current sources for the difference. Stage 1 so needs no CMFB of its own; its output common
*   mode is VDD - VSG(m3), which biases the second stage like a mirror, and V_SD(m3) = VSG(m3) keeps the
*   loads out of the LVT PMOS's low-ro region (it needs V_SD >~ 0.5 V). A PMOS cascode does not fit there:
*   at ss_hot VSG(m3) is about 0.5 V (docs/notes/ota-stage1-cascode-headroom.md).
* Stage 2: PMOS common source (m5/m6) into cascoded NMOS sinks (m7/m7c, m8/m8c); the sinks' gates are the
*   CMFB's control node cmfb.
* Compensation: Miller Cc = 2.9 pF with a poly zero resistor Rz of about 2 kohm per side (MIM cap_mim_m3_1).
* Cascode gates: vbnc = V(tail) + Ir Rd + VGS(md) with Ir of about 6 uA (from vbp, a copy of ib), so that
*   V_DS(m1) = Ir Rd = 0.24 V rides on the pair's own tail node; the sinks' cascodes sit at
*   ib = V(vbn) + 5 uA x Rib, so that V_DS(m7) is about 0.18 V.
* CMFB, continuous time: two paths into cmfb. Fast: Cf from each output, the capacitive divider with the
*   sinks' gates (the AC path a Castello SC CMFB has). DC: 2 x 500 kohm sense the output mean, and a PMOS-pair
*   amplifier (0.26 to 0.50 uA, gm 2.7 to 4.9 uS) compares it with vcm and drives cmfb; it takes over
*   below gm / (2 Cf), 1.1 to 2.0 MHz, under the CM loop's 5 to 6 MHz crossover: CM phase margin 71 to
*   96 deg. Why not SC: an SC CMFB has no DC path, so a plain operating point (no .ic, as every
*   whole-circuit run starts) left cmfb at a few mV and the outputs at vdd, and its steady state put the
*   output CM off by the sinks' gate offset (8 to 19 mV); this loop holds the CM within about 1 mV of vcm
*   in the operating point already, and needs no phases and no switches
*   (docs/notes/ota-cmfb-dc-path.md). phi_a and phi_b are kept as pins for the integrators, unused inside.
* Operating point at tt, ib = 5 uA: tail 300 uA nominal (60 x mb1), stage 2 at VSG(m3) as with 250 uA; supply
*   0.63 mA (benches/ota.sp at tt, 2026-12-21: OTA and its bias current). 23 MOS.
*
* Junctions: AD = AS = 0.29 um x W, PD = PS = 2 W + 0.58 um x nf (one 0.29 um strip per finger side).
* Bias: 5 uA into ib.
*
.subckt npx_ota vdda vssa inp inn outp outn vcm ib phi_a phi_b

* ---- bias ---------------------------------------------------------------------------------------------
* Rib: 41 kohm, 0.2 V above vbn for the sink cascodes. mb1: 5 uA at 1 uA/um, L = 1 um; the tail and
* the sinks copy this density.
XRib  ib vbn vssa sky130_fd_pr__res_high_po w=0.35 l=40
Xmb1  vbn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad={0.29*5} as={0.29*5} pd={2*5+0.58} ps={2*5+0.58}
* vbp: mnx copies mb1 (5 uA) into the PMOS diode mpx (0.5 uA per square: V_DSAT 0.14 to 0.19 V in the
* copies). It biases the vbnc branch and the CMFB amplifier independently of stage 1: taken from stage 1's
* own load gates (cm1), the vbnc branch closed a loop with a zero-current state
* (docs/notes/ota-vbnc-zero-state.md).
Xmnx  vbp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad={0.29*5} as={0.29*5} pd={2*5+0.58} ps={2*5+0.58}
Xmpx  vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad={0.29*20} as={0.29*20} pd={2*20+0.58*2} ps={2*20+0.58*2}
* vbnc: mpa (1.2 x mpx) sources 6 uA into md (m1c's density) and Rd (41 kohm) into the tail.
Xmpa  vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad={0.29*24} as={0.29*24} pd={2*24+0.58*2} ps={2*24+0.58*2}
Xmd   vbnc vbnc nd1 vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad={0.29*3} as={0.29*3} pd={2*3+0.58*1} ps={2*3+0.58*1}
XRd   nd1 tail vssa sky130_fd_pr__res_high_po w=0.35 l=40

* ---- stage 1 ------------------------------------------------------------------------------------------
* Tail: 300 uA nominal (60 x mb1), about 6 uA of it the vbnc branch. 250 uA left 7.7 nV/rtHz of the OTA's own
* at ss_hot, and the choppers' R_on adds to it: 9.3 nV/rtHz in the integrator against 8 (docs/notes/ota-noise-chopper.md).
Xm0   tail vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=30 ad={0.29*300} as={0.29*300} pd={2*300+0.58*30} ps={2*300+0.58*30}
* Pair: gm/ID about 18 (tt), 15 (ss_hot) at the former 250 uA tail; sized for <= 8 nV/rtHz at 1 MHz at ss_hot
* with the choppers in series (the model's thermal noise is about 1.7 x 4kT/gm); LVT so that the tail keeps
* 0.16 V at ss_cold with vcm = 0.81 V.
Xm1   x1a inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad={0.29*64} as={0.29*64} pd={2*64+0.58*8} ps={2*64+0.58*8}
Xm2   x1b inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad={0.29*64} as={0.29*64} pd={2*64+0.58*8} ps={2*64+0.58*8}
Xm1c  o1a vbnc x1a vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad={0.29*64} as={0.29*64} pd={2*64+0.58*8} ps={2*64+0.58*8}
Xm2c  o1b vbnc x1b vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=8 ad={0.29*64} as={0.29*64} pd={2*64+0.58*8} ps={2*64+0.58*8}
* Loads: W/L = 38.5 at L = 2 um (the tail's 1.2x over 96/3 at 250 uA, so that VSG(m3), which sets stage 2's
* current, stays), a low gm/ID (5.5), so that they add about 25% to the pair's noise power. Their
* gates are stage 1's CM-loop node cm1: at L = 3 um (96/3) their 3.3 pF against Ccm's 0.4 pF left that loop
* 38 deg at ss_cold; at L = 2 um (1.5 to 1.8 pF) it keeps 62 to 80 deg (docs/notes/ota-cm1-margin.md).
Xm3   o1a cm1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=77 l=2 nf=8 ad={0.29*77} as={0.29*77} pd={2*77+0.58*8} ps={2*77+0.58*8}
Xm4   o1b cm1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=77 l=2 nf=8 ad={0.29*77} as={0.29*77} pd={2*77+0.58*8} ps={2*77+0.58*8}
* Common-mode sense: 2 x 500 kohm, above the stage's other output resistances. Ccm (200 fF each) puts a
* zero at 1.6 MHz against the pole of 250 kohm with the loads' gate capacitance: without it this local CM
* loop (gain about 100) peaks near 2 MHz (docs/notes/ota-stage1-cm-peaking.md).
XRcma o1a cm1 vssa sky130_fd_pr__res_high_po w=0.35 l=500
XRcmb o1b cm1 vssa sky130_fd_pr__res_high_po w=0.35 l=500
XCcma o1a cm1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcmb o1b cm1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- stage 2 ------------------------------------------------------------------------------------------
* m5/m6: 155 to 200 uA each at VSG(m3) over the corners: gm5 of 0.7 to 1.1 mS for the second pole against
* about 4.4 pF of load; L = 0.75 um for gm ro near 35.
Xm5   outp o1a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=28 l=0.75 nf=4 ad={0.29*28} as={0.29*28} pd={2*28+0.58*4} ps={2*28+0.58*4}
Xm6   outn o1b vdda vdda sky130_fd_pr__pfet_01v8_lvt w=28 l=0.75 nf=4 ad={0.29*28} as={0.29*28} pd={2*28+0.58*4} ps={2*28+0.58*4}
* Sinks: mb1's density (1 uA/um at V(cmfb) = V(vbn)), cascoded so that stage 2's gain is m5's gm ro.
Xm7   x2a cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=16 ad={0.29*150} as={0.29*150} pd={2*150+0.58*16} ps={2*150+0.58*16}
Xm8   x2b cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=150 l=1 nf=16 ad={0.29*150} as={0.29*150} pd={2*150+0.58*16} ps={2*150+0.58*16}
Xm7c  outp ib x2a vssa sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 nf=16 ad={0.29*150} as={0.29*150} pd={2*150+0.58*16} ps={2*150+0.58*16}
Xm8c  outn ib x2b vssa sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 nf=16 ad={0.29*150} as={0.29*150} pd={2*150+0.58*16} ps={2*150+0.58*16}

* ---- Miller compensation ---------------------------------------------------------------------------
* Cc = 2.9 pF (38 um square); Rz = 0.69/3.5 um of high_po (about 2 kohm) puts a left-half-plane zero near the
* second pole. Above that zero the loop gain levels out near gm1 (Rz - 1/gm5) beta: where that product nears 1
* (ss_cold, gm1 high and 1/gm5 low; with 0.69/4.5 um the loop gain stayed near 0 dB from 17 to 60 MHz), a
* doublet that settles with about 10 ns (docs/notes/ota-settling-doublet.md). 4.5 um held integrator 2's loop to 55 deg at ss_cold
* with the 300 uA tail; 2.5 um (250 uA tail) took integrator 1's to 59 deg at ss_hot; 3.5 um keeps both above 68.
XCca  outp nza sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCcb  outn nzb sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XRza  nza o1a vssa sky130_fd_pr__res_high_po w=0.69 l=3.5
XRzb  nzb o1b vssa sky130_fd_pr__res_high_po w=0.69 l=3.5

* ---- common-mode feedback (continuous time) -----------------------------------------------------
* Sense: 2 x 500 kohm from the outputs to cms, the outputs' mean at any differential swing (linear, unlike a
* pair); they load each output with 500 kohm against stage 2's 40 kohm (-0.6 dB of gain).
XRsa  outp cms vssa sky130_fd_pr__res_high_po w=0.35 l=500
XRsb  outn cms vssa sky130_fd_pr__res_high_po w=0.35 l=500
* Error amplifier: PMOS pair (cms against vcm) into an NMOS mirror, output cmfb (gain 57 to 67).
* me0 = mpx/20: 0.26 to 0.50 uA, so that gm / (2 Cf) stays well under the CM crossover (PM 71 to 73 deg
* at ff_cold, where gm is highest; twice the current gave 61 deg). PMOS pair for the level: the mirror
* sits near the sinks' gate voltage; V_SD(me0) is 0.17 V at ss_cold (vcm = 0.81 V). 16 um2 per device:
* CM offset 3.9 mV rms in 12 mismatch samples at tt (8 um2 pair, 4 um2 mirror: twice that).
Xme0  ce vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
Xmea  da cms ce ce sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad={0.29*8} as={0.29*8} pd={2*8+0.58} ps={2*8+0.58}
Xmeb  cmfb vcm ce ce sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad={0.29*8} as={0.29*8} pd={2*8+0.58} ps={2*8+0.58}
Xmna  da da vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xmnb  cmfb da vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
* Fast path: Cf = 200 fF from each output to cmfb; against the sinks' gates (1.6 pF) it sets the CM
* loop's crossover (5 to 6 MHz).
XCfa  outp cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCfb  outn cmfb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends npx_ota

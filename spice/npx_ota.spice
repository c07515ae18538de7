* npx_ota: fully differential two-stage Miller OTA with continuous-time CMFB (integrators 1 and 2).
*
* Stage 1: LVT NMOS pair (m1/m2) with NMOS cascodes (m1c/m2c) into PMOS loads (m3/m4). The loads'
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
*   amplifier (about 1 to 1.9 uA) compares it with vcm and drives cmfb; it takes over below gm / (2 Cf). CMFB
*   phase margin 107 to 119 deg in integrator 1 at the four corners (benches/ota.sp, 2026-12-22); both CM
*   loops of both integrators' OTAs, small and large signal, at the corners and at the crossings of the ranges:
*   benches/otacm.sp (docs/notes/ota-cm-crossings.md). Why not SC: an SC CMFB has no DC path, so a plain
*   operating point (no .ic, as every whole-circuit run starts) left cmfb at a few mV and the outputs at vdd,
*   and its steady state put the output CM off by the sinks' gate offset (8 to 19 mV); this loop holds the CM
*   within about 1 mV of vcm in the operating point already, and needs no phases and no switches
*   (docs/notes/ota-cmfb-dc-path.md). phi_a and phi_b are kept as pins for the integrators, unused inside.
* Operating point at tt, ib = 5 uA: tail 300 uA nominal (60 x mb1), stage 2 at VSG(m3) as with 250 uA; supply
*   0.62 mA (benches/ota.sp at tt, 2026-12-22: OTA and its bias current). 23 MOS.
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
* Loads: 34/1, W/L = 34 at L = 1, so that VSG(m3), which sets stage 2's current, stays that of the former 77/2 (OTA
* supply 0.624 against 0.627 mA at tt) and so does the noise (8.98 against 8.95 nV/rtHz at ss_hot). Their gates are
* stage 1's CM-loop node cm1, whose pole (250 kohm against the gates) must sit well above the loop's crossover: the
* integrators' summing nodes carry the output common mode back to the pair's inputs (only C_I holds them), and
* through the tail's capacitance into o1, a positive CM path that stage 1's loop must hold down at MHz. At 77/2 (1.5
* to 1.8 pF on cm1) integrator 2 oscillated in common mode at slow transistors with low R and C
* (docs/notes/ota-cm-crossings.md); at 34/1 (about a quarter of that) stage 1's loop keeps 65 to 146 deg where its
* gain is above one (benches/otacm.sp).
Xm3   o1a cm1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=34 l=1 nf=4 ad={0.29*34} as={0.29*34} pd={2*34+0.58*4} ps={2*34+0.58*4}
Xm4   o1b cm1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=34 l=1 nf=4 ad={0.29*34} as={0.29*34} pd={2*34+0.58*4} ps={2*34+0.58*4}
* Common-mode sense: 2 x 500 kohm, above the stage's other output resistances. Ccm (200 fF each) puts a
* zero at 1.6 MHz against the pole of 250 kohm with the loads' gate capacitance: without it this local CM
* loop (gain about 100) peaked near 2 MHz with the former 96/3 loads (docs/notes/ota-stage1-cm-peaking.md).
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
* Error amplifier: PMOS pair (cms against vcm) into an NMOS mirror, output cmfb. It takes over from Cf's path below
* gm / (2 Cf); its own mirror pole (gm of mna against the da node) scales with the same current, so only a Cf large
* against da's capacitance sets the two apart. With Cf = 200 fF the CM loops had a lightly damped pair near 1.6 to
* 2.5 MHz, which a larger Cf and a smaller mirror each moved away (runs in docs/notes/ota-cm-crossings.md).
* Cf = 500 fF; me0 = 3.75 x mpx/20 (about 1 to 1.9 uA) brings gm / (2 Cf) back up, so that the output common mode
* keeps at most 0.051 of a 5 mV step 400 ns after it (ss_cold; benches/otacm.sp). PMOS pair for the level: the
* mirror sits near the sinks' gate voltage. 16 um2 per pair device: CM offset 3.9 mV rms in 12 mismatch samples at
* tt with the former me0 (8 um2 pair, 4 um2 mirror: twice that).
Xme0  ce vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.75 l=2 nf=1 ad={0.29*3.75} as={0.29*3.75} pd={2*3.75+0.58} ps={2*3.75+0.58}
Xmea  da cms ce ce sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad={0.29*8} as={0.29*8} pd={2*8+0.58} ps={2*8+0.58}
Xmeb  cmfb vcm ce ce sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad={0.29*8} as={0.29*8} pd={2*8+0.58} ps={2*8+0.58}
Xmna  da da vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xmnb  cmfb da vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
* Fast path: Cf = 500 fF from each output to cmfb; against the sinks' gates (1.6 pF) it sets the CM loop's
* crossover. Each adds 0.5 pF to its output's load (cmfb is a virtual ground for the difference).
XCfa  outp cmfb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCfb  outn cmfb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends npx_ota

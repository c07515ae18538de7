* noise bench: .noise of the pick-up path as the whole circuit has it, alias sum, kT/C and OTA terms
* (review C1; architecture, "Noise"). No .lib, no .temp: signoff supplies models, temperature and corner.
*
* Circuit: npx_bias, npx_driver, the sensor (plate at 4 mm, its C_FT), npx_preamp and integrator 1's C_S in
* track (copied from spice/npx_int1.spice: two npx_sw w=12 input switches, C_S = 3.0 pF cap_mim_m3_1 per side,
* two w=12 top-plate switches to vcm; closed by en high, enb low), the carrier through 50 ohm from an AC source,
* VCMC with the board's 10 nF. Default solver: KLU breaks .noise.
*
* Runs (one ngspice run): op (the coil's DC current and VCMC printed), ac at 2 MHz (coil current per volt of
* carrier, v_R = v(drv) - v(prip), the two reference MIM capacitors), then .noise:
*   1. pick-up path: v(no) = v(sp,vgsp) - v(sn,vgsn), the differential voltage across the two C_S as the
*      integrator samples it, at the alias frequencies f_k = (2k+1) x 2 MHz (lin sweep, 4 MHz steps), with
*      every device's term (pts_per_summary 1);
*   2. reference path: v(drv,prip) at the same f_k, per device: C_CTR samples it once per cycle, the two C_REF
*      pairs twice (peak to peak);
*   3. integrator 1's OTA (npx_ota on ib_ota1, its choppers straight, C_I1 = 4.0 pF) in its two transfers:
*      QB (C_S and C_T on the summing nodes vgp/vgn) and QA (two C_REF pairs and C_CTR), integrated summing-
*      node noise from 10 kHz to 10 GHz, per device;
*   4. coil-current density at 10 MHz (v(ni), 1 V/A copy of the coil current): coil_in_pa.
* benches/noise_post.py reads the raw files of this run folder and prints the figures:
*   in-band noise at the sampler = sum over k of S(f_k) x 2 kHz (a 1 kHz band after demodulation, both
*     sidebands of each odd harmonic of 2 MHz), k up to the point where the density of run 1 is 40 dB below
*     its peak, plus the reference path (C_CTR^2 + 4 C_REF^2) / C_S^2 x its own alias sum (C_REF: the two
*     samples v_R(k) - v_R(k-2) add coherently after P, an upper bound whatever D is);
*   kT/C, per modulator cycle (4 MHz), at SIGNOFF_TEMP: every capacitor pair C takes kT C of charge variance
*     per side in track and again in transfer, so a differential pair used once gives 4 kT C, referred to the
*     sampler by 1 / C_S^2: 4 kT / C_S (its track half is the input switches' noise; it stands for them, and
*     the switches' own .noise terms are left out of the alias sum), 2 x 4 kT C_REF / C_S^2 (two pairs per
*     DAC charge), 4 kT C_CTR / C_S^2, 4 kT C_T / C_S^2 (all 15 units of C_T sample and transfer at any
*     code). A white per-cycle term of variance s^2 puts s^2 x 2 kHz / 4 MHz = s^2 / 2000 into the band
*     (architecture, Noise: "per-sample kT/C terms / 2000"). Capacitor values: w and l from
*     spice/npx_int1.spice, capacitance per (w + dw)(l + dw) from the two reference MIM capacitors here.
*   OTA (an estimate by this charge model, not a sampled transient-noise run): each transfer ends with the
*     summing nodes at v_x, and the capacitors that then open take
*     C v_x of error charge: s^2 = var(v_x,QB) ((C_S + C_T) / C_S)^2 + var(v_x,QA) ((2 C_REF + C_CTR) / C_S)^2,
*     var(v_x) from the OTA's own devices, its choppers and ib_ota1's mirror (the transfer switches are the
*     transfer half of kT/C above), then / 2000.
*   FS at the sampler = 2 C_REF R_S I0 / C_S with I0 and R_S I0 = |v_R| from the 2 MHz ac run (carrier
*     amplitude car_amp as in benches/frontend.inc; rs_ohm = |v_R| / |i| there); snr_ceiling_db for a
*     -10.5 dBFS sine: 20 log10(FS 10^(-10.5/20) / sqrt(2) / total), total the in-band sum of every term.
* The C_S copy above (w = l = 38.58) must follow spice/npx_int1.spice if C_S changes there.
.include ../sensor/npx_sensor.spice
.param car_amp=0.1
.csparam car_amp={car_amp}
vsup vdda 0 {vdd}
* ---------------- the pick-up path ----------------
Xb vdda 0 ibd ib_pre ib_ota1 ib_ota2 vcmc npx_bias
* integrator 2's OTA bias ends in a diode (its own OTA is not in this bench)
XLo2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcar carin 0 dc {vdd/2} ac 1
rcar carin car 50
Xdrv vdda 0 car ibd drv prip vcmc npx_driver
* coil current probe (positive from drv through R_S into prip) and its 1 V/A copy
vpr prip pc 0
Hi ni 0 vpr 1
Xs pc vcmc pup pun npx_sensor pos=4
Cvc vcmc 0 10n
* the pads of prip, pup, pun and drv, as in benches/frontend.inc (the kit's analog pad: 1.061 pF)
Cpad_prip prip 0 1.061p
Cpad_pup pup 0 1.061p
Cpad_pun pun 0 1.061p
Cpad_drv drv 0 1.061p
* the preamp as in its own bench's small-signal runs: reset released, phases static in phi_a, and the SC
* CMFB's averaged model from each output to cmc (vcm - vbref in series with 1/(f C_S) = 1 Mohm,
* benches/preamp.sp), which gives the operating point that the refresh makes
Xpre vdda 0 pup pun prep pren vcmc ib_pre vdda 0 0 npx_preamp
Esva prep sva vcmc xpre.vbref 1
Rsva sva xpre.cmc 1meg
Esvb pren svb vcmc xpre.vbref 1
Rsvb svb xpre.cmc 1meg
* C_S in track: npx_int1's Xs1 to Xs4, XCSp, XCSn
Xsw1 vdda 0 prep sp vdda 0 npx_sw w=12
Xsw2 vdda 0 pren sn vdda 0 npx_sw w=12
XCSp sp vgsp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
XCSn sn vgsn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
Xsw3 vdda 0 vgsp vcmc vdda 0 npx_sw w=12
Xsw4 vdda 0 vgsn vcmc vdda 0 npx_sw w=12
* the sampled differential voltage (noiseless controlled sources)
Eo1 no1 0 sp vgsp 1
Eo no no1 vgsn sn 1
* ---------------- integrator 1's OTA in its QB transfer (C_S and C_T on the summing nodes) ----------------
XoB vdda 0 ipb inb opb onb vcmc ib_ota1 0 0 npx_ota
Xci1b vdda 0 vgpb ipb vdda 0 npx_sw w=6
Xci2b vdda 0 vgnb inb vdda 0 npx_sw w=6
Xci3b vdda 0 vgpb inb 0 vdda npx_sw w=6
Xci4b vdda 0 vgnb ipb 0 vdda npx_sw w=6
Xco1b vdda 0 opb o1pb vdda 0 npx_sw w=6
Xco2b vdda 0 onb o1nb vdda 0 npx_sw w=6
Xco3b vdda 0 opb o1nb 0 vdda npx_sw w=6
Xco4b vdda 0 onb o1pb 0 vdda npx_sw w=6
XCIpb vgpb o1nb sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCInb vgnb o1pb sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
* the summing nodes have no DC path through capacitors: a noiseless 1 nS across each C_I (a controlled source,
* 1/25000 of C_I's admittance at 1 MHz) holds the OTA at its mid-scale operating point
Gdcpb vgpb o1nb vgpb o1nb 1e-9
Gdcnb vgnb o1pb vgnb o1pb 1e-9
* C_S transferring: input plates shorted (Xs5), top plates to the summing nodes (Xs6, Xs7)
XCSpb spb vgspb sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
XCSnb snb vgsnb sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
Xs5b vdda 0 spb snb vdda 0 npx_sw w=4
Xs6b vdda 0 vgspb vgpb vdda 0 npx_sw w=4
Xs7b vdda 0 vgsnb vgnb vdda 0 npx_sw w=4
* C_T, 15 units per side, transferring (Xk*c short the input plates, Xkt3/Xkt4 to the summing nodes)
XT0pb k0pb vgtpb sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XT0nb k0nb vgtnb sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XT1pb k1pb vgtpb sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
XT1nb k1nb vgtnb sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
XT2pb k2pb vgtpb sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
XT2nb k2nb vgtnb sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
XT3pb k3pb vgtpb sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23
XT3nb k3nb vgtnb sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23
Xk0cb vdda 0 k0pb k0nb vdda 0 npx_sw w=0.5
Xk1cb vdda 0 k1pb k1nb vdda 0 npx_sw w=0.5
Xk2cb vdda 0 k2pb k2nb vdda 0 npx_sw w=0.5
Xk3cb vdda 0 k3pb k3nb vdda 0 npx_sw w=0.5
Xkt3b vdda 0 vgtpb vgpb vdda 0 npx_sw w=1
Xkt4b vdda 0 vgtnb vgnb vdda 0 npx_sw w=1
* integrator 2's C_21 tracks integrator 1's output in QB (npx_int2 Xs1 to Xs4)
X21pb s21pb vs21pb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
X21nb s21nb vs21nb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xi2s1b vdda 0 o1pb s21pb vdda 0 npx_sw w=2
Xi2s2b vdda 0 o1nb s21nb vdda 0 npx_sw w=2
Xi2s3b vdda 0 vs21pb vcmc vdda 0 npx_sw w=2
Xi2s4b vdda 0 vs21nb vcmc vdda 0 npx_sw w=2
* ---------------- integrator 1's OTA in its QA transfer (two C_REF pairs and C_CTR on the summing nodes) ----------------
XoA vdda 0 ipa ina opa ona vcmc ib_ota1 0 0 npx_ota
Xci1a vdda 0 vgpa ipa vdda 0 npx_sw w=6
Xci2a vdda 0 vgna ina vdda 0 npx_sw w=6
Xci3a vdda 0 vgpa ina 0 vdda npx_sw w=6
Xci4a vdda 0 vgna ipa 0 vdda npx_sw w=6
Xco1a vdda 0 opa o1pa vdda 0 npx_sw w=6
Xco2a vdda 0 ona o1na vdda 0 npx_sw w=6
Xco3a vdda 0 opa o1na 0 vdda npx_sw w=6
Xco4a vdda 0 ona o1pa 0 vdda npx_sw w=6
XCIpa vgpa o1na sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCIna vgna o1pa sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
Gdcpa vgpa o1na vgpa o1na 1e-9
Gdcna vgna o1pa vgna o1pa 1e-9
* C_CTR transferring (Xc5 short, Xc6/Xc7 straight)
XCCpa cpa vgcpa sky130_fd_pr__cap_mim_m3_1 w=37.20 l=37.20
XCCna cna vgcna sky130_fd_pr__cap_mim_m3_1 w=37.20 l=37.20
Xc5a vdda 0 cpa cna vdda 0 npx_sw w=4
Xc6a vdda 0 vgcpa vgpa vdda 0 npx_sw w=4
Xc7a vdda 0 vgcna vgna vdda 0 npx_sw w=4
* C_REF pairs A0 and B1 transferring (P = +1, D = +1: g1)
XA0pa a0pa vga0pa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XA0na a0na vga0na sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xa05a vdda 0 a0pa a0na vdda 0 npx_sw w=1.5
Xa06a vdda 0 vga0pa vgpa vdda 0 npx_sw w=1.5
Xa07a vdda 0 vga0na vgna vdda 0 npx_sw w=1.5
XB1pa b1pa vgb1pa sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XB1na b1na vgb1na sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xb15a vdda 0 b1pa b1na vdda 0 npx_sw w=1.5
Xb18a vdda 0 vgb1pa vgna vdda 0 npx_sw w=1.5
Xb19a vdda 0 vgb1na vgpa vdda 0 npx_sw w=1.5
* ---------------- reference MIM capacitors (two sizes: capacitance per area and edge at this corner) ----------------
vcr1 cr1 0 dc 0 ac 1
XCR1 cr1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vcr2 cr2 0 dc 0 ac 1
XCR2 cr2 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* starting values for the operating point (see the .control section)
.nodeset v(xpre.sa)={vdd/2} v(xpre.sb)={vdd/2} v(prep)={vdd/2} v(pren)={vdd/2} v(vcmc)={vdd/2} v(drv)={vdd/2} v(prip)={vdd/2}
.control
set filetype=binary
* The operating point of driver and preamp together fails gmin and source stepping without help, and the
* transient op that follows ends in a false state (0.4 mA DC in the coil, VCMC at 1.7 V; at ss_cold the preamp
* in a state of a few uA): the nodesets above (the preamp's summing nodes, whose only DC path is the pseudo-
* resistors, and the coil's nodes) let gmin stepping converge. A transient op of 500 us stays as the last
* resort; the post script checks the coil's DC current, VCMC and the path's gain in every run.
optran 1 1 1 100n 500u 0
* ---------- operating point: the coil's DC current and VCMC (a false DC state shows here) ----------
op
let coil_dc_ua = 1e6*i(vpr)
let vcmc_v = v(vcmc)
let vdd_v = v(vdda)
echo "coil_dc_ua = $&coil_dc_ua"
echo "vcmc_v = $&vcmc_v"
echo "vdd_v = $&vdd_v"
let ota_b_cm_v = (v(o1pb) + v(o1nb))/2
let ota_b_dm_mv = 1e3*(v(o1pb) - v(o1nb))
let ota_a_dm_mv = 1e3*(v(o1pa) - v(o1na))
echo "ota_b_cm_v = $&ota_b_cm_v"
echo "ota_b_dm_mv = $&ota_b_dm_mv"
echo "ota_a_dm_mv = $&ota_a_dm_mv"
* ---------- ac at 2 MHz: I0 and v_R per volt of carrier; reference capacitors ----------
ac lin 1 2e6 2e6
let i0_ma = 1e3*car_amp*abs(i(vpr))
let vr_mv = 1e3*car_amp*abs(v(drv) - v(prip))
let rs_ohm = abs(v(drv) - v(prip))/abs(i(vpr))
let cr1_ff = 1e15*abs(i(vcr1))/(2*pi*2e6)
let cr2_ff = 1e15*abs(i(vcr2))/(2*pi*2e6)
let gain_path = abs(v(no))/abs(v(pup) - v(pun))
let h_no = abs(v(no))
echo "i0_ma = $&i0_ma"
echo "vr_mv = $&vr_mv"
echo "rs_ohm = $&rs_ohm"
echo "cref10_ff = $&cr1_ff"
echo "cref40_ff = $&cr2_ff"
echo "gain_path = $&gain_path"
echo "h_no_2mhz = $&h_no"
* ---------- 1: pick-up path at f_k = 2, 6, ... MHz up to 2.002 GHz ----------
noise v(no) vcar lin 501 2e6 2002e6 1
setplot previous
write noise_pick.raw
* ---------- 2: reference path v_R at the same f_k ----------
noise v(drv,prip) vcar lin 501 2e6 2002e6 1
setplot previous
write noise_ref.raw
* ---------- 3: integrator 1's OTA, summing nodes in its two transfers (integrated: noise2 plots) ----------
noise v(vgpb,vgnb) vcar dec 20 1e4 1e10 1
write noise_otab.raw
noise v(vgpa,vgna) vcar dec 20 1e4 1e10 1
write noise_otaa.raw
* ---------- 4: coil-current density at 10 MHz ----------
noise v(ni) vcar lin 3 9.9e6 10.1e6
setplot previous
let coil_in_pa = 1e12*onoise_spectrum[1]
echo "coil_in_pa = $&coil_in_pa"
.endc

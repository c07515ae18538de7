Nowprox otacm: both integrators' OTA common-mode loops, in the modulator's wiring, small and large signal
* npx_int1 and npx_int2 wired as npx_afe wires them (one supply, npx_bias with the board's 10 nF on VCMC,
* integrator 2 loaded by the loop comparator), the phase lines held static in QB (integrator 1 transfers C_S and
* C_T) and in QA (integrator 1 transfers C_CTR and C_REF, integrator 2 transfers C_21 and C_22), choppers
* straight, reset open, trim code 0. The phase sources are the ota bench's, their complements ideal as there; the
* DC servos differ (below).
*
* Each OTA has two common-mode loops: stage 1's (the loads' gates on cm1, sensed by Rcm and Ccm on stage 1's
* outputs) and the output CMFB (Cf's fast path and the Rs sense into the error amplifier, on cmfb). Each is broken
* in the bench at its sense branches, as the ota bench breaks integrator 1's: a replica of the same kit device
* gives the branch's admittance, current-controlled sources carry the series voltage v_s, and Middlebrook's
* double injection gives T = (T_v T_i - 1) / (T_v + T_i + 2) (benches/otacm_post.py). Eight loops: two OTAs,
* two loops each, in QA and QB.
*
* Large signal: a 5 mV step on the integrators' vcm (a source in series with VCMC, in the bench) at 100 ns, with
* the phases static; each OTA's output common mode must follow it and settle (benches/otacm_post.py).
*
* Figures (benches/otacm_post.py):
*   cm1_margin_deg  the least, over both OTAs' stage-1 loops in QA and QB, of 180 deg + the loop's phase at any
*                   frequency where its gain is above one (at the crossover this is the phase margin; below it, a
*                   phase that dips past -180 deg with gain left is a conditionally stable loop, which a large kick
*                   can set oscillating); each loop's own figure as well (i1_cm1_qb_margin_deg, ...);
*   cm_step_resid   the largest |output common mode - (its value before + 5 mV)| / 5 mV from 400 to 500 ns after
*                   the step, over both OTAs and both phases; each one's own figure too;
*   *_crossing_phase_deg  each loop's phase at its crossover, in (-180, 180], for the record; the CMFB loops are
*                   not held to a margin (the post script says why).

Vdd vdda 0 {vdd}
Xb vdda 0 ibd ibp ib1 ib2 vcmc npx_bias
XdD ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XdP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cext vcmc 0 10n
* the step on the integrators' vcm (stp = 1 in the transient runs)
.param stp=0
Vst vcmi vcmc PWL(0 0 100n 0 100.1n {stp*5m})

* the modulator's inputs at VCMC (no signal)
Vprep prep vcmc 0
Vpren pren vcmc 0
Vdrv drv vcmc 0
Vprip prip vcmc 0

* Phases, static: QB (qb = 1) or QA (qb = 0)
.param qb=1
.param hi={vdd}
Vpa pa 0 {qb ? 0 : hi}
Vpae pae 0 {qb ? 0 : hi}
Vpb pb 0 {qb ? hi : 0}
Vpbe pbe 0 {qb ? hi : 0}
Vtn tn 0 {qb ? hi : 0}
Vtne tne 0 {qb ? hi : 0}
Vtp tp 0 0
Vtpe tpe 0 0
Vxp xp 0 {qb ? 0 : hi}
Vxn xn 0 0
Vg1 g1 0 {qb ? 0 : hi}
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vpr pr 0 {vdd}
Vprn prn 0 0
Vrst rsti 0 0
Vgd gd 0 {qb ? 0 : hi}
Vgdn gdn 0 0
Vcc cmpclk 0 0
Vtr tz 0 0

Xdut vdda 0 prep pren drv prip vcmc tz tz tz tz tz pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4 rsti
+ o1p o1n vcmi ib1
+ pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b rsti_b npx_int1
Xi2 vdda 0 o1p o1n pa pb pbe gd gdn rsti o2p o2n vcmi ib2 pa_b pb_b pbe_b gd_b gdn_b rsti_b
+ npx_int2
Bpa_b pa_b 0 V={vdd}-v(pa)
Bpae_b pae_b 0 V={vdd}-v(pae)
Bpb_b pb_b 0 V={vdd}-v(pb)
Bpbe_b pbe_b 0 V={vdd}-v(pbe)
Btp_b tp_b 0 V={vdd}-v(tp)
Btpe_b tpe_b 0 V={vdd}-v(tpe)
Btn_b tn_b 0 V={vdd}-v(tn)
Btne_b tne_b 0 V={vdd}-v(tne)
Bxp_b xp_b 0 V={vdd}-v(xp)
Bxn_b xn_b 0 V={vdd}-v(xn)
Bg1_b g1_b 0 V={vdd}-v(g1)
Bg2_b g2_b 0 V={vdd}-v(g2)
Bg3_b g3_b 0 V={vdd}-v(g3)
Bg4_b g4_b 0 V={vdd}-v(g4)
Bgd_b gd_b 0 V={vdd}-v(gd)
Bgdn_b gdn_b 0 V={vdd}-v(gdn)
Brsti_b rsti_b 0 V={vdd}-v(rsti)
Xq vdda 0 o2n o2p cmpclk dq dqn npx_comparator

* Bench only, what the static phases leave unset. The difference across each pair of integrating capacitors: a 1 mS
* transconductance behind a 1e9 s low-pass (1 kohm at DC, nothing above 1 uHz). The summing nodes' common mode:
* in the modulator every capacitor that transfers into them had its top plate at vcm, so once a cycle charge
* sharing pulls their common mode to vcm, in the mean a conductance f_s C per side to vcm: integrator 1, 2 MHz x
* 7.8 pF (C_S, C_CTR and two C_REF) = 16 uS; integrator 2, 2 MHz x 1.11 pF (C_21, C_22) = 2.2 uS. A servo per side
* across each capacitor (the ota bench's) would tie the summing nodes' common mode to the outputs' instead, a
* common-mode path through the input pair that the modulator does not have.
Bd1 d10 0 V=(v(o1n)-v(xdut.vgp))-(v(o1p)-v(xdut.vgn))
Rd1 d10 d11 1e6
Cd1 d11 0 1e3
Gd1a 0 xdut.vgp d11 0 0.5m
Gd1b xdut.vgn 0 d11 0 0.5m
Bm1 m10 0 V=(v(xdut.vgp)+v(xdut.vgn))/2-v(vcmi)
Gm1a xdut.vgp 0 m10 0 16u
Gm1b xdut.vgn 0 m10 0 16u
Bd2 d20 0 V=(v(o2n)-v(xi2.vgp))-(v(o2p)-v(xi2.vgn))
Rd2 d20 d21 1e6
Cd2 d21 0 1e3
Gd2a 0 xi2.vgp d21 0 0.5m
Gd2b xi2.vgn 0 d21 0 0.5m
Bm2 m20 0 V=(v(xi2.vgp)+v(xi2.vgn))/2-v(vcmi)
Gm2a xi2.vgp 0 m20 0 2.2u
Gm2b xi2.vgn 0 m20 0 2.2u

* ---- replicas: the OTA's sense capacitors (Cf 500 fF, Ccm 200 fF) and 500 um sense resistors (Rs, Rcm; body at 0),
* one pair for each loop, their near ends on sources that carry v_s (ac 1 in that loop's T_v run), their far ends
* on 0 V sources that read the current; and each resistor's reverse transfer (far end driven, always): its Y12
* (rb for the CMFB's Rs, rs for stage 1's Rcm).
Vrb rb 0 DC {vdd/2}
XRb rb rbf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vrbf rbf 0 DC {vdd/2} AC 1
Vrs rs 0 DC {vdd/2}
XRs rs rsf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vrsf rsf 0 DC {vdd/2} AC 1
* integrator 1's OTA, CMFB loop (c1), stage 1's loop (s1); integrator 2's OTA, the same (c2, s2)
Vc1c c1c 0 DC {vdd/2} AC 0
Xc1c c1c c1cf sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Vc1cf c1cf 0 DC {vdd/2}
Vc1r c1r 0 DC {vdd/2} AC 0
Xc1r c1r c1rf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vc1rf c1rf 0 DC {vdd/2}
Vs1c s1c 0 DC {vdd/2} AC 0
Xs1c s1c s1cf sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vs1cf s1cf 0 DC {vdd/2}
Vs1r s1r 0 DC {vdd/2} AC 0
Xs1r s1r s1rf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vs1rf s1rf 0 DC {vdd/2}
Vc2c c2c 0 DC {vdd/2} AC 0
Xc2c c2c c2cf sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Vc2cf c2cf 0 DC {vdd/2}
Vc2r c2r 0 DC {vdd/2} AC 0
Xc2r c2r c2rf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vc2rf c2rf 0 DC {vdd/2}
Vs2c s2c 0 DC {vdd/2} AC 0
Xs2c s2c s2cf sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vs2cf s2cf 0 DC {vdd/2}
Vs2r s2r 0 DC {vdd/2} AC 0
Xs2r s2r s2rf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vs2rf s2rf 0 DC {vdd/2}

* ---- the breaks: v_s in common mode at each loop's sense branches; I* inject the current for T_i ------------
* integrator 1's OTA, CMFB: sense branches on its outputs op, on (inside the output chopper)
FC1a xdut.op 0 Vc1c -1
FC1b xdut.on 0 Vc1c -1
FC1c 0 xdut.xota.cmfb Vc1cf 2
FR1a xdut.op 0 Vc1r -1
FR1b xdut.on 0 Vc1r -1
FR1c 0 xdut.xota.cms Vc1rf 2
Ic1a 0 xdut.op DC 0 AC 0
Ic1b 0 xdut.on DC 0 AC 0
* integrator 1's OTA, stage 1: sense branches on o1a, o1b
FS1a xdut.xota.o1a 0 Vs1c -1
FS1b xdut.xota.o1b 0 Vs1c -1
FS1c 0 xdut.xota.cm1 Vs1cf 2
FS1d xdut.xota.o1a 0 Vs1r -1
FS1e xdut.xota.o1b 0 Vs1r -1
FS1f 0 xdut.xota.cm1 Vs1rf 2
Is1a 0 xdut.xota.o1a DC 0 AC 0
Is1b 0 xdut.xota.o1b DC 0 AC 0
* integrator 2's OTA, CMFB: its outputs are o2p, o2n
FC2a o2p 0 Vc2c -1
FC2b o2n 0 Vc2c -1
FC2c 0 xi2.xota.cmfb Vc2cf 2
FR2a o2p 0 Vc2r -1
FR2b o2n 0 Vc2r -1
FR2c 0 xi2.xota.cms Vc2rf 2
Ic2a 0 o2p DC 0 AC 0
Ic2b 0 o2n DC 0 AC 0
* integrator 2's OTA, stage 1
FS2a xi2.xota.o1a 0 Vs2c -1
FS2b xi2.xota.o1b 0 Vs2c -1
FS2c 0 xi2.xota.cm1 Vs2cf 2
FS2d xi2.xota.o1a 0 Vs2r -1
FS2e xi2.xota.o1b 0 Vs2r -1
FS2f 0 xi2.xota.cm1 Vs2rf 2
Is2a 0 xi2.xota.o1a DC 0 AC 0
Is2b 0 xi2.xota.o1b DC 0 AC 0

.control
set num_threads=1
foreach ph qb qa
  strcmp isqb $ph qb
  if $isqb = 0
    alterparam qb=1
  else
    alterparam qb=0
  end
  alterparam stp=0
  reset
  op
  * integrator 1, CMFB: T_v, then T_i
  alter vc1c ac = 1
  alter vc1r ac = 1
  ac dec 40 1 2e9
  wrdata otacm_c1_{$ph}_v.txt i(vc1c) i(vc1r) i(vrb) v(xdut.op) v(xdut.on) v(xdut.xota.cmfb) v(xdut.xota.cms)
  alter vc1c ac = 0
  alter vc1r ac = 0
  alter ic1a ac = 0.5
  alter ic1b ac = 0.5
  ac dec 40 1 2e9
  wrdata otacm_c1_{$ph}_i.txt v(xdut.op) v(xdut.on) v(xdut.xota.cmfb) v(xdut.xota.cms)
  alter ic1a ac = 0
  alter ic1b ac = 0
  * integrator 1, stage 1
  alter vs1c ac = 1
  alter vs1r ac = 1
  ac dec 40 1 2e9
  wrdata otacm_s1_{$ph}_v.txt i(vs1c) i(vs1r) i(vrs) v(xdut.xota.o1a) v(xdut.xota.o1b) v(xdut.xota.cm1) v(xdut.xota.cm1)
  alter vs1c ac = 0
  alter vs1r ac = 0
  alter is1a ac = 0.5
  alter is1b ac = 0.5
  ac dec 40 1 2e9
  wrdata otacm_s1_{$ph}_i.txt v(xdut.xota.o1a) v(xdut.xota.o1b) v(xdut.xota.cm1) v(xdut.xota.cm1)
  alter is1a ac = 0
  alter is1b ac = 0
  * integrator 2, CMFB
  alter vc2c ac = 1
  alter vc2r ac = 1
  ac dec 40 1 2e9
  wrdata otacm_c2_{$ph}_v.txt i(vc2c) i(vc2r) i(vrb) v(o2p) v(o2n) v(xi2.xota.cmfb) v(xi2.xota.cms)
  alter vc2c ac = 0
  alter vc2r ac = 0
  alter ic2a ac = 0.5
  alter ic2b ac = 0.5
  ac dec 40 1 2e9
  wrdata otacm_c2_{$ph}_i.txt v(o2p) v(o2n) v(xi2.xota.cmfb) v(xi2.xota.cms)
  alter ic2a ac = 0
  alter ic2b ac = 0
  * integrator 2, stage 1
  alter vs2c ac = 1
  alter vs2r ac = 1
  ac dec 40 1 2e9
  wrdata otacm_s2_{$ph}_v.txt i(vs2c) i(vs2r) i(vrs) v(xi2.xota.o1a) v(xi2.xota.o1b) v(xi2.xota.cm1) v(xi2.xota.cm1)
  alter vs2c ac = 0
  alter vs2r ac = 0
  alter is2a ac = 0.5
  alter is2b ac = 0.5
  ac dec 40 1 2e9
  wrdata otacm_s2_{$ph}_i.txt v(xi2.xota.o1a) v(xi2.xota.o1b) v(xi2.xota.cm1) v(xi2.xota.cm1)
  alter is2a ac = 0
  alter is2b ac = 0
  * the 5 mV step on vcm
  alterparam stp=1
  reset
  tran 0.1n 600n 0 0.1n
  wrdata otacm_step_{$ph}.txt v(xdut.op) v(xdut.on) v(o2p) v(o2n) v(vcmi)
end
.endc
.end

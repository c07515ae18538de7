OTA rows on integrator 1 itself: loop gains, DC gain, noise, settling, supply; integrator 2's loop
* npx_int1 whole (its OTA, choppers, switches, capacitors, trim array) and npx_int2 as its load, the comparator
* as integrator 2's load, npx_bias for both OTAs' bias currents and VCMC (with the board's 10 nF). The phases are
* held at static levels: the configuration of a quarter's transfer, in which the loop settles.
*   QB (C_S and C_T transfer straight, tn; C_REF A1/B1 and C_CTR track; integrator 2's C_21 tracks integrator 1's
*       output through its switches): the largest feedback factor (C_I1 against C_S + C_T + parasitics) and the
*       heaviest load. This is integrator 1's row (pm_deg, dc_gain_db, ugf_mhz).
*   QA (C_CTR and the C_REF pairs A0, B1 transfer, xp and g1; C_S tracks): integrator 1 again (pm_qa_deg), and
*       integrator 2, which transfers C_21 and C_22 in QA into its C_I2, loaded by the comparator (int2_pm_deg).
* Choppers straight (pr high, prn low); integrators' reset open; trim code 0 (its top plates still on the summing
* nodes in QB).
*
* No source sits inside a product cell. Each loop is broken, in the bench, where it passes through a capacitor or
* a resistor whose admittance the bench knows from a replica of the same kit device in the same run:
*   differential loops: the integrating capacitor C_I1 (C_I2), at its output terminal;
*   OTA common-mode loops: the sense branches at the OTA's outputs (Cf and Rs to the CMFB amplifier) for the
*       CMFB loop, at stage 1's outputs (Ccm and Rcm to the loads' gates) for stage 1's local CM loop.
* Middlebrook's double injection: a series voltage v_s at the break is the same, for the rest of the circuit, as
* the replica's terminal currents under v_s (current-controlled sources draw them from the near node and deliver
* them to the far node), so T_v = -v_X / (v_X + v_s). The current injection puts i into the near node; the part
* that enters the network side is computed from the node voltages and the replica's admittances, the rest enters
* the amplifier side: T_i = i_amp / i_net. T = (T_v T_i - 1) / (T_v + T_i + 2); PM = 180 deg + phase of T at
* |T| = 1, the phase taken in (-180, 180].
* DC operating point: no static path across the integrating capacitors exists in a transfer, so a bench servo
* (a transconductance of 1 mS behind a low-pass of 1e9 s, as a 1 kohm resistor at DC and nothing above 1 uHz)
* closes each one at DC; junction leakage into the summing nodes then moves nothing.
* Figures:
*   dc_gain_db     OTA gain in the loop, 20 log |Vod / Vid| at the OTA's own pins, 10 Hz, QB;
*   pm_deg, ugf_mhz  integrator 1's differential loop, the lower PM of QB and QA (pm_qb_deg, pm_qa_deg);
*   int2_pm_deg, int2_ugf_mhz  integrator 2's differential loop in QA; int2_dc_gain_db;
*   cmfb_pm_deg, cm1_pm_deg  integrator 1's OTA common-mode loops in QB;
*   noise_nv       the noise density at integrator 1's OTA outputs at 1 MHz (QB, .noise: the OTA, its bias line,
*                  the choppers and switches in the loop) referred to the OTA's input by the noise gain A / (1 + T),
*                  A from the voltage-injection run, T the loop gain;
*   settle_ns      0.05% settling of a 0.25 V differential output step, from the start of QB: C_S, which tracked
*                  0.333 V in QA, transfers through its switches as in the modulator (phases moved from QA to QB
*                  at 200 to 205 ns); nonlin_pct: the largest difference of the normalised response from that of a
*                  10x smaller step (slewing shows here);
*   supply_ma      integrator 1's supply (the OTA; its switches and gates draw nothing static) plus its bias
*                  current, tt; int2_supply_ma the same for integrator 2;
*   vocm_err_mv    |output common mode - VCMC| of integrator 1's OTA at the operating point.

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddb vddb 0 {vdd}
Xb vddb 0 ibd ibp ib1x ib2x vcmc npx_bias
XdD ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XdP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cext vcmc 0 10n
* bias currents through 0 V sources, to count them with each integrator's supply
Vib1 ib1x ib1 0
Vib2 ib2x ib2 0

* the modulator's inputs at VCMC (the preamp's outputs and the sense nodes carry no signal here)
Vprep prep vcmc {vin/2}
Vpren pren vcmc {-vin/2}
Vdrv drv vcmc 0
Vprip prip vcmc 0

* Phases: static QB (qb = 1) or QA (qb = 0) for op, ac and noise; with tm = 1 they start in QA and at 200 ns
* go to QB as the clock generator moves them (pae falls, pa 1.5 ns later, pb, pbe, tn and tne rise at 205 ns):
* C_S, which tracked vin across prep - pren in QA, transfers into C_I1 through its own switches.
.param qb=1 tm=0 vin=0
.param hi={vdd}
.func lv(sa, sb) {tm ? sa : (qb ? sb : sa)}
.func lw(sa, sb) {tm ? sb : (qb ? sb : sa)}
Vpa pa 0 PWL(0 {lv(hi,0)} 201.5n {lv(hi,0)} 201.7n {lw(hi,0)})
Vpae pae 0 PWL(0 {lv(hi,0)} 200n {lv(hi,0)} 200.2n {lw(hi,0)})
Vpb pb 0 PWL(0 {lv(0,hi)} 205n {lv(0,hi)} 205.2n {lw(0,hi)})
Vpbe pbe 0 PWL(0 {lv(0,hi)} 205n {lv(0,hi)} 205.2n {lw(0,hi)})
Vtn tn 0 PWL(0 {lv(0,hi)} 205n {lv(0,hi)} 205.2n {lw(0,hi)})
Vtne tne 0 PWL(0 {lv(0,hi)} 205n {lv(0,hi)} 205.2n {lw(0,hi)})
Vtp tp 0 0
Vtpe tpe 0 0
Vxp xp 0 PWL(0 {lv(hi,0)} 200n {lv(hi,0)} 200.2n {lw(hi,0)})
Vxn xn 0 0
Vg1 g1 0 PWL(0 {lv(hi,0)} 200n {lv(hi,0)} 200.2n {lw(hi,0)})
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vpr pr 0 {vdd}
Vprn prn 0 0
Vrst rsti 0 0
Vgd gd 0 PWL(0 {lv(hi,0)} 200n {lv(hi,0)} 200.2n {lw(hi,0)})
Vgdn gdn 0 0
Vcc cmpclk 0 0
Vtr tz 0 0

Xdut vdd1 0 prep pren drv prip vcmc tz tz tz tz tz pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4 rsti
+ o1p o1n vcmc ib1
+ pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b rsti_b npx_int1
Xi2 vdd2 0 o1p o1n pa pb pbe gd gdn rsti o2p o2n vcmc ib2 pa_b pb_b pbe_b gd_b gdn_b rsti_b
+ npx_int2
* the phase lines' complements, as npx_clkgen gives them in pairs (npx_int1 and npx_int2 have no inverters).
* Ideal here, like the phases themselves: no inverter delay between X and X_b, so this bench does not see the
* complements' skew; the whole-circuit benches do (a skew that kills the loop shows there: ota-chopper-width.md).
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
Xq vdd2 0 o2n o2p cmpclk dq dqn npx_comparator

* ---- DC servos across the integrating capacitors (see the header) -----------------------------------------
Esp sp0 0 o1n xdut.vgp 1
Rsp sp0 sp1 1e6
Csp sp1 0 1e3
Gsp 0 xdut.vgp sp1 0 1m
Esn sn0 0 o1p xdut.vgn 1
Rsn sn0 sn1 1e6
Csn sn1 0 1e3
Gsn 0 xdut.vgn sn1 0 1m
E2p tp0 0 o2n xi2.vgp 1
R2p tp0 tp1 1e6
C2p tp1 0 1e3
G2p 0 xi2.vgp tp1 0 1m
E2n tn0 0 o2p xi2.vgn 1
R2n tn0 tn1 1e6
C2n tn1 0 1e3
G2n 0 xi2.vgn tn1 0 1m

* ---- replicas: the same kit devices, their far terminals on 0 V sources that read the current ------------
* C_I1 (npx_int1's XCIp/XCIn), near end driven by v_s (vri1 ac, 1 during T_v, 0 otherwise)
Vri1 ri1 0 DC {vdd/2} AC 0
XRi1 ri1 ri1f sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
Vri1f ri1f 0 DC {vdd/2}
* C_I2 (npx_int2's XCIp/XCIn)
Vri2 ri2 0 DC {vdd/2} AC 0
XRi2 ri2 ri2f sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Vri2f ri2f 0 DC {vdd/2}
* the OTA's sense capacitors (Cf 500 fF, Ccm 200 fF) and 500 um sense resistors (Rs, Rcm; body at vssa)
Vrc rc 0 DC {vdd/2} AC 0
XRc rc rcf sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Vrcf rcf 0 DC {vdd/2}
Vrr rr 0 DC {vdd/2} AC 0
XRr rr rrf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vrrf rrf 0 DC {vdd/2}
* the resistor's reverse transfer (far end driven, always): its Y12
Vrb rb 0 DC {vdd/2}
XRb rb rbf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vrbf rbf 0 DC {vdd/2} AC 1

* ---- integrator 1, differential: the break at C_I1's output terminal (X = o1n for XCIp, o1p for XCIn) -------
* T_v: v_s = +0.5 in XCIp's branch, -0.5 in XCIn's (vri1 ac = 1)
FVa o1n 0 Vri1 -0.5
FVb 0 xdut.vgp Vri1f 0.5
FVc o1p 0 Vri1 0.5
FVd 0 xdut.vgn Vri1f -0.5
* T_i
Iia 0 o1n DC 0 AC 0
Iib 0 o1p DC 0 AC 0
* ---- integrator 2, differential: the break at C_I2's output terminal -----------------------------------
FWa o2n 0 Vri2 -0.5
FWb 0 xi2.vgp Vri2f 0.5
FWc o2p 0 Vri2 0.5
FWd 0 xi2.vgn Vri2f -0.5
Ija 0 o2n DC 0 AC 0
Ijb 0 o2p DC 0 AC 0
* ---- integrator 1's OTA, CMFB loop: the break at the sense branches on the outputs (v_s in common mode) -----
FCa xdut.op 0 Vrc -1
FCb xdut.on 0 Vrc -1
FCc 0 xdut.xota.cmfb Vrcf 2
FRa xdut.op 0 Vrr -1
FRb xdut.on 0 Vrr -1
FRc 0 xdut.xota.cms Vrrf 2
Ica 0 xdut.op DC 0 AC 0
Icb 0 xdut.on DC 0 AC 0
* ---- integrator 1's OTA, stage 1's CM loop: the break at Ccm and Rcm on stage 1's outputs ------------------
* (a second copy of each replica drives this break, so that the two CM tests stay apart)
Vsc sc 0 DC {vdd/2} AC 0
XSc sc scf sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vscf scf 0 DC {vdd/2}
Vsr sr 0 DC {vdd/2} AC 0
XSr sr srf 0 sky130_fd_pr__res_high_po w=0.35 l=500
Vsrf srf 0 DC {vdd/2}
FSa xdut.xota.o1a 0 Vsc -1
FSb xdut.xota.o1b 0 Vsc -1
FSc 0 xdut.xota.cm1 Vscf 2
FSd xdut.xota.o1a 0 Vsr -1
FSe xdut.xota.o1b 0 Vsr -1
FSf 0 xdut.xota.cm1 Vsrf 2
Isa 0 xdut.xota.o1a DC 0 AC 0
Isb 0 xdut.xota.o1b DC 0 AC 0


.control
set num_threads=1
set width=300
* ================= QB =================
op
let supply_ma = (-i(vdd1) - i(vib1))*1e3
let int2_supply_ma = (-i(vdd2) - i(vib2))*1e3
let vocm_err_mv = abs((v(xdut.op)+v(xdut.on))/2 - v(vcmc))*1e3
let i1_offset_mv = abs(v(o1p)-v(o1n))*1e3
echo "supply_ma = $&supply_ma"
echo "int2_supply_ma = $&int2_supply_ma"
echo "vocm_err_mv = $&vocm_err_mv"
echo "i1_offset_mv = $&i1_offset_mv"

* --- integrator 1, T_v (ac1) and T_i (ac2)
alter vri1 ac = 1
ac dec 20 1 2e9
alter vri1 ac = 0
alter iia ac = 0.5
alter iib ac = -0.5
ac dec 20 1 2e9
alter iia ac = 0
alter iib ac = 0
let y = -ac1.i(vri1)
let vxd = ac1.v(o1n) - ac1.v(o1p)
let tv = -vxd/(vxd + 1)
let inet = y*(v(o1n) - v(xdut.vgp)) - y*(v(o1p) - v(xdut.vgn))
let ti = (1 - inet)/inet
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
* the OTA's gain from the voltage-injection run (in the current-injection run the OTA must deliver the injected
* current, and its output voltage is then set by that current, not by its gain)
let ang = (ac1.v(xdut.op)-ac1.v(xdut.on))/(ac1.v(xdut.ip)-ac1.v(xdut.in))
let adb = db(ang)
let loop_db = db(tl)
meas ac dc_gain_db find adb at=10
meas ac loop_gain_db find loop_db at=10
meas ac ugfb when tdb=0 fall=1
meas ac phb find tph when tdb=0 fall=1
let pm_qb_deg = 180 + phb - 360*floor((phb+180)/360)
let ugf_mhz = ugfb/1e6
echo "pm_qb_deg = $&pm_qb_deg"
echo "ugf_mhz = $&ugf_mhz"
set pmqb = "$&pm_qb_deg"
set pqb = $curplot
* noise gain A / (1 + T) at 1 MHz, for the noise figure (point 120 of dec 20 from 1 Hz is 1 MHz)
let ngain = abs(ang[120]/(1 + tl[120]))
let fng = frequency[120]
echo "noise_gain_f_hz = $&fng"
echo "noise_gain = $&ngain"

* --- CMFB loop, T_v (ac3) and T_i (ac4)
alter vrc ac = 1
alter vrr ac = 1
ac dec 20 1 2e9
alter vrc ac = 0
alter vrr ac = 0
alter ica ac = 0.5
alter icb ac = 0.5
ac dec 20 1 2e9
alter ica ac = 0
alter icb ac = 0
let yc = -ac3.i(vrc)
let yr11 = -ac3.i(vrr)
let yr12 = -ac3.i(vrb)
let vx = (ac3.v(xdut.op) + ac3.v(xdut.on))/2
let tv = -vx/(vx + 1)
let inet = yc*(v(xdut.op) + v(xdut.on) - 2*v(xdut.xota.cmfb)) + yr11*(v(xdut.op) + v(xdut.on)) + 2*yr12*v(xdut.xota.cms)
let ti = (1 - inet)/inet
let tc = (tv*ti - 1)/(tv + ti + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac cmfb_loop_db find tcdb at=1e3
meas ac ugfc when tcdb=0 fall=1
meas ac phc find tcph when tcdb=0 fall=1
let cmfb_pm_deg = 180 + phc - 360*floor((phc+180)/360)
let cmfb_ugf_mhz = ugfc/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"

* --- stage 1's CM loop, T_v (ac5) and T_i (ac6)
alter vsc ac = 1
alter vsr ac = 1
ac dec 20 1 2e9
alter vsc ac = 0
alter vsr ac = 0
alter isa ac = 0.5
alter isb ac = 0.5
ac dec 20 1 2e9
alter isa ac = 0
alter isb ac = 0
let yc = -ac5.i(vsc)
let yr11 = -ac5.i(vsr)
let yr12 = -ac5.i(vrb)
let vx = (ac5.v(xdut.xota.o1a) + ac5.v(xdut.xota.o1b))/2
let tv = -vx/(vx + 1)
let inet = yc*(v(xdut.xota.o1a) + v(xdut.xota.o1b) - 2*v(xdut.xota.cm1)) + yr11*(v(xdut.xota.o1a) + v(xdut.xota.o1b)) + 2*yr12*v(xdut.xota.cm1)
let ti = (1 - inet)/inet
let t1 = (tv*ti - 1)/(tv + ti + 2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac cm1_loop_db find t1db at=1e3
meas ac ugf1 when t1db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
let cm1_pm_deg = 180 + ph1 - 360*floor((ph1+180)/360)
let cm1_ugf_mhz = ugf1/1e6
echo "cm1_pm_deg = $&cm1_pm_deg"
echo "cm1_ugf_mhz = $&cm1_ugf_mhz"

* --- noise at integrator 1's OTA outputs (any source as the input: only onoise is used)
noise v(xdut.op,xdut.on) iia dec 20 1e3 1e8
setplot previous
let fchk = frequency[60]
let out_noise_nv = onoise_spectrum[60]*1e9
let noise_nv = out_noise_nv/{$pqb}.ngain
echo "noise_f_hz = $&fchk"
echo "out_noise_nv = $&out_noise_nv"
echo "noise_nv = $&noise_nv"

* --- settling: a C_S transfer of vin = 0.333 V (0.25 V at the output), then of 0.0333 V
alterparam tm=1
alterparam vin=0.3333
reset
save v(o1p) v(o1n)
tran 0.05n 340n 0 0.05n
let vd = v(o1p)-v(o1n)
meas tran vd0 find vd at=199n
meas tran vdf find vd at=325n
let err = abs(vd-vdf)
let band = 5e-4*abs(vdf-vd0)
meas tran tlast when err=band fall=last from=205n to=325n
let settle_ns = (tlast-205e-9)*1e9
let step_v = abs(vdf-vd0)
echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
let vdn = (vd-vd0)/(vdf-vd0)
linearize vdn
set plbig = $curplot
alterparam vin=0.03333
reset
save v(o1p) v(o1n)
tran 0.05n 340n 0 0.05n
let vd = v(o1p)-v(o1n)
meas tran vs0 find vd at=199n
meas tran vsf find vd at=325n
let vsn = (vd-vs0)/(vsf-vs0)
linearize vsn
let dn = abs(vsn - {$plbig}.vdn)
meas tran nl max dn from=205n to=325n
let nonlin_pct = nl*100
echo "nonlin_pct = $&nonlin_pct"
alterparam tm=0
alterparam vin=0

* ================= QA =================
alterparam qb=0
reset
op
alter vri1 ac = 1
alter vri2 ac = 1
ac dec 20 1 2e9
alter vri1 ac = 0
alter vri2 ac = 0
set pv = $curplot
alter iia ac = 0.5
alter iib ac = -0.5
alter ija ac = 0.5
alter ijb ac = -0.5
ac dec 20 1 2e9
alter iia ac = 0
alter iib ac = 0
alter ija ac = 0
alter ijb ac = 0
* integrator 1 in QA
let y = -{$pv}.i(vri1)
let vxd = {$pv}.v(o1n) - {$pv}.v(o1p)
let tv = -vxd/(vxd + 1)
let inet = y*(v(o1n) - v(xdut.vgp)) - y*(v(o1p) - v(xdut.vgn))
let ti = (1 - inet)/inet
let ta = (tv*ti - 1)/(tv + ti + 2)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
meas ac ugfa when tadb=0 fall=1
meas ac pha find taph when tadb=0 fall=1
let pm_qa_deg = 180 + pha - 360*floor((pha+180)/360)
echo "pm_qa_deg = $&pm_qa_deg"
let pm_qb = $pmqb
let pm_deg = pm_qa_deg
if pm_qb < pm_qa_deg
  let pm_deg = pm_qb
end
echo "pm_deg = $&pm_deg"
* integrator 2 in QA
let y2 = -{$pv}.i(vri2)
let vxd2 = {$pv}.v(o2n) - {$pv}.v(o2p)
let tv2 = -vxd2/(vxd2 + 1)
let inet2 = y2*(v(o2n) - v(xi2.vgp)) - y2*(v(o2p) - v(xi2.vgn))
let ti2 = (1 - inet2)/inet2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let a2db = db(({$pv}.v(o2p)-{$pv}.v(o2n))/({$pv}.v(xi2.vgp)-{$pv}.v(xi2.vgn)))
meas ac int2_dc_gain_db find a2db at=10
meas ac ugf2 when t2db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1
let int2_pm_deg = 180 + ph2 - 360*floor((ph2+180)/360)
let int2_ugf_mhz = ugf2/1e6
echo "int2_pm_deg = $&int2_pm_deg"
echo "int2_ugf_mhz = $&int2_ugf_mhz"
.endc
.end

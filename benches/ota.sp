npx_ota in integrator 1 during a transfer: loop gains, gain, noise, settling, offset, supply
* Per side: C_I1 = 4 pF from each output to the opposite input (through the loop-gain probe), 6 pF of
* sampling capacitors and parasitics from each input to an AC ground (gp, gn), 1.5 pF load on each output.
* 10 Gohm across each C_I1 gives the operating point (unity DC feedback); its corner is at 4 Hz.
* The CMFB is continuous-time (spice/npx_ota.spice), so op, ac and noise see it as it is.
* Reset switches across each C_I1 (1 kohm when closed, as npx_int1's; ideal, so that no junction leakage
* reaches the 10 Gohm paths) are open except in the start-up check.
* Figures:
*   dc_gain_db   OTA open-loop gain found in the loop, 20 log |Vod / Vid| at 10 Hz (outputs at vcm);
*   gain_swing_db the same with the outputs held at vcm +-0.3 V (0.6 V differential), inputs at vcm;
*   pm_deg, ugf_mhz  differential loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Middlebrook's double injection
*                at the OTA outputs inside the feedback network; PM = 180 deg + phase of T at |T| = 1,
*                the phase taken in (-180, 180];
*   cmfb_pm_deg  the same for the CMFB loop (probe Vpcmf at the sinks' gates), cm1_pm_deg for stage 1's
*                local common-mode loop (probe Vpcm1 at the loads' gates);
*   noise_nv     input-referred at 1 MHz (.noise, series source at inp);
*   settle_ns    0.05% settling of a 0.25 V differential output step (C_S bottom plates step by 83 mV);
*   nonlin_pct   largest difference, in % of the step, of that response from a 10x smaller step's, scaled:
*                slewing shows here; cm_step_mv the largest output CM excursion in that step;
*   offset_mv    |Vod| with unity DC feedback (= input-referred offset); supply_ma from vdda (with ib);
*                vocm_err_mv |output CM - vcm| in that operating point;
*   cm_op_err_mv |output CM - vcm| in a plain operating point (no .ic, no nodeset) with the reset switches
*                closed (out_p to in_n, out_n to in_p), phi_b high and phi_a low: how a whole-circuit run
*                starts;
*   cm_settle_err_mv |output CM - vcm| 1 us after the phases start (reset still closed), cm_peak_mv the
*                largest |output CM - vcm| from the phases' start until 0.25 us after the reset opens.
* The bias spread: signoff sim ... ota --at ibias=3.5e-6,7e-6.

.param ibias=5u
.param dstep=0.08333
.param rsth=0

Vdda vdda 0 {vdd}
Vcm  vcm 0 {vdd/2}
Iib  vdda ib {ibias}
* Phases as in the modulator while RST_N is low (phi_b high, phi_a low: op, ac, noise); from 100 ns on,
* 4 MHz, 119 ns high, 4 ns gaps, 1 ns edges
Vpa phi_a 0 PULSE(0 {vdd} 105n 1n 1n 119n 250n)
Vpb phi_b 0 PULSE({vdd} 0 100n 1n 1n 129n 250n)
* integrator reset: rst = 1 closed, 0 open; open except in the start-up check (rsth = 1: closed until 1.2 us)
Vrst rst 0 PWL(0 {rsth} 1.2u {rsth} 1.201u 0)

Xdut vdda 0 xinp inn op on vcm ib phi_a phi_b npx_ota
* series source at inp for .noise (0 V)
Vnin xinp inp DC 0 AC 0

* loop-gain probe at the outputs: voltage injection (Vz) and current injection (Iz) into the network side
Vzp op fp DC 0 AC 0
Vzn on fn DC 0 AC 0
Izp 0 fp DC 0 AC 0
Izn 0 fn DC 0 AC 0
* current injection for the internal common-mode probes
Icmf 0 xdut.cmg DC 0 AC 0
Icm1 0 xdut.g3 DC 0 AC 0

* integrator 1: C_I1, sampling capacitors, load
CIp fp inn 4p
CIn fn inp 4p
RIp rip inn 1e10
RIn rin inp 1e10
* DC offsets in the DC feedback paths: 0 V, or +-0.3 V to hold the outputs at vcm +-0.3 V (inputs at vcm)
Vswp fp rip DC 0
Vswn fn rin DC 0
CSp inp gp 6p
CSn inn gn 6p
CLp fp 0 1.5p
CLn fn 0 1.5p
Brs1 fp inn I = 1e-3*v(rst)*(v(fp)-v(inn))
Brs2 fn inp I = 1e-3*v(rst)*(v(fn)-v(inp))
* AC ground of the sampling capacitors; steps by -dstep / +dstep at 503 ns (output step 3 dstep diff)
Vgp gp 0 PULSE({vdd/2} {vdd/2-dstep} 503n 1n 1n 1u 2u)
Vgn gn 0 PULSE({vdd/2} {vdd/2+dstep} 503n 1n 1n 1u 2u)

.control
set width=300
* ---------------- operating point: supply, offset, CMFB state
op
let supply_ma = -i(vdda)*1e3
let offset_mv = abs(v(op)-v(on))*1e3
let vocm_err_mv = abs((v(op)+v(on))/2 - v(vcm))*1e3
echo "supply_ma = $&supply_ma"
echo "offset_mv = $&offset_mv"
echo "vocm_err_mv = $&vocm_err_mv"

* ---------------- differential loop gain at the outputs
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 20 1 2e9
let vxd = v(op)-v(on)
let vyd = v(fp)-v(fn)
let vid = v(inp)-v(inn)
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 20 1 2e9
alter izp ac = 0
alter izn ac = 0
let izd = i(vzp)-i(vzn)
let tv = -ac1.vxd/ac1.vyd
let ti = -izd/(izd+1)
let tl = (tv*ti-1)/(tv+ti+2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let adb = db(ac1.vxd/ac1.vid)
meas ac dc_gain_db find adb at=10
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm_deg = 180 + phu - 360*floor((phu+180)/360)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* ---------------- CMFB loop (probe at the sinks' gates)
alter v.xdut.vpcmf ac = 1
ac dec 20 1 2e9
let vx = v(xdut.cmfb)
let vy = v(xdut.cmg)
alter v.xdut.vpcmf ac = 0
alter icmf ac = 1
ac dec 20 1 2e9
alter icmf ac = 0
let ip = i(v.xdut.vpcmf)
let tv = -ac3.vx/ac3.vy
let ti = -ip/(ip+1)
let tc = (tv*ti-1)/(tv+ti+2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac cmfb_loop_db find tcdb at=1e3
meas ac ugfc when tcdb=0 fall=1
meas ac phc find tcph when tcdb=0 fall=1
let cmfb_pm_deg = 180 + phc - 360*floor((phc+180)/360)
let cmfb_ugf_mhz = ugfc/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"

* ---------------- stage 1 common-mode loop (probe at the loads' gates)
alter v.xdut.vpcm1 ac = 1
ac dec 20 1 2e9
let vx = v(xdut.cm1)
let vy = v(xdut.g3)
alter v.xdut.vpcm1 ac = 0
alter icm1 ac = 1
ac dec 20 1 2e9
alter icm1 ac = 0
let ip = i(v.xdut.vpcm1)
let tv = -ac5.vx/ac5.vy
let ti = -ip/(ip+1)
let t1 = (tv*ti-1)/(tv+ti+2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)

meas ac cm1_loop_db find t1db at=1e3
meas ac ugf1 when t1db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
let cm1_pm_deg = 180 + ph1 - 360*floor((ph1+180)/360)
let cm1_ugf_mhz = ugf1/1e6
echo "cm1_pm_deg = $&cm1_pm_deg"
echo "cm1_ugf_mhz = $&cm1_ugf_mhz"

* ---------------- input-referred noise
alter vnin ac = 1
noise v(op,on) vnin dec 20 1e3 1e8
setplot previous
* dec 20 from 1 kHz: point 60 is 1 MHz (meas does not read noise plots)
let fchk = frequency[60]
let noise_nv = inoise_spectrum[60]*1e9
echo "noise_f_hz = $&fchk"
echo "noise_nv = $&noise_nv"

* ---------------- gain with the outputs at vcm +-0.3 V (inputs at vcm)
alter vnin ac = 0
alter vswp dc = 0.3
alter vswn dc = -0.3
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 20 1 1e3
let vod = v(op)-v(on)
let vid = v(inp)-v(inn)
let asw = db(vod/vid)
meas ac gain_swing_db find asw at=10
op
let swing_v = v(op)-v(on)
echo "swing_v = $&swing_v"
alter vswp dc = 0
alter vswn dc = 0
alter vzp ac = 0
alter vzn ac = 0

* ---------------- settling
save v(op) v(on) v(vcm)
tran 0.05n 640n 0 0.05n
let vd = v(op)-v(on)
let cmo = (v(op)+v(on))/2 - v(vcm)
meas tran cmo0 find cmo at=500n
let cmx = abs(cmo-cmo0)*1e3
meas tran cm_step_mv max cmx from=503n to=613n
meas tran vd0 find vd at=500n
meas tran vdf find vd at=613n
let err = abs(vd-vdf)
let band = 5e-4*abs(vdf-vd0)
meas tran tlast when err=band fall=last from=503n to=613n
let settle_ns = (tlast-503e-9)*1e9
let step_v = abs(vdf-vd0)
echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
let vdn = (vd-vd0)/(vdf-vd0)
linearize vdn
set plbig = $curplot
alterparam dstep = 0.008333
reset
save v(op) v(on)
tran 0.05n 640n 0 0.05n
let vd = v(op)-v(on)
meas tran vs0 find vd at=500n
meas tran vsf find vd at=613n
let vsn = (vd-vs0)/(vsf-vs0)
linearize vsn
let dn = abs(vsn - {$plbig}.vdn)
meas tran nl max dn from=503n to=613n
let nonlin_pct = nl*100
echo "nonlin_pct = $&nonlin_pct"

* ---------------- start-up: plain operating point in reset (phi_b high, phi_a low), then the phases start
* at 100 ns and the reset opens at 1.2 us; no C_S step
alterparam rsth = 1
alterparam dstep = 0
reset
op
let cm_op_err_mv = abs((v(op)+v(on))/2 - v(vcm))*1e3
echo "cm_op_err_mv = $&cm_op_err_mv"
save v(op) v(on) v(vcm)
tran 0.1n 1.45u
let cme = abs((v(op)+v(on))/2 - v(vcm))*1e3
meas tran cm_settle_err_mv find cme at=1.1u
meas tran cm_peak_mv max cme from=100n to=1.45u
echo "cm_settle_err_mv = $&cm_settle_err_mv"
echo "cm_peak_mv = $&cm_peak_mv"
.endc
.end

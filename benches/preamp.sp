preamp bench: npx_preamp with its pick-up coil, feedthrough and integrator load
* Figures: gain (|v(prep)-v(pren)| / EMF at 2 MHz), f3db_mhz (-3 dB against 100 kHz), phase_2mhz_deg
* (lag, positive), noise_nv (input noise at 2 MHz referred to the coil's EMF, which is v(pup)-v(pun)
* to 0.3%), compression_pct (|gain drop| at 0.3 V differential output peak), pm_deg, cmfb_pm_deg,
* supply_ma, vout_cm; also gain_lf, f_cross_mhz (differential loop crossover), cmfb_pm_a_deg,
* cmfb_pm_b_deg, vout_pk, vout_cm_err_mv (|vout_cm - vcm|).
* Instance A carries every analysis; instance B (input / 10) is the small-signal reference of the
* compression transient, run on the same time steps; each fundamental is a DFT over 4 periods.
* The coil: EMF source, 2.5 uH, 1.6 ohm (noiseless here: the preamp's noise is the figure), and
* C_FT = 10 pF from pup to the primary, an AC ground in this bench.
* Load: 3.5 pF per side (the integrator's C_S with its switches).
*
* Operating point: an SC CMFB has no DC path to its sensing node cmc. The bench gives it the DC
* equivalent of the switched capacitor, v(cmc) = v(out CM) - v(vcm) + v(vbref), through 1e3 H: a
* short at DC and open above 1 kHz (6e8 ohm at 100 kHz), so AC, noise and transient see the
* capacitors alone (1e6 H made the first time steps of the transient fail to converge).
*
* Loops (Middlebrook double injection, at the probe sources inside the cell), with the input source
* silent: the differential loop between the summing nodes and the OTA gates; the CMFB loop between
* cmc and the sinks' gates with the phases held static, phi_b high (C_S across C_C) and then phi_a
* high (C_S out): the continuous-time equivalent of the SC CMFB in each phase, whose refresh (500
* kohm) acts below 1 MHz only; cmfb_pm_deg is the smaller margin.

.param plpv=0 plpi=0 pcpv=0 pcpi=0
* phase levels as fractions of vdd (pulses by default: phi_b high at t = 0)
.param pa1=0 pa2=1 pb1=1 pb2=0
.param ampl=37m pac=1

VddA vdda 0 {vdd}
VddB vddb 0 {vdd}
Vcm vcm 0 {vdd/2}
IibA vdda iba 5u
IibB vddb ibb 5u
* 4 MHz non-overlapping phases, 1 ns edges: phi_b high 0-120 ns, phi_a high 126-244 ns
Vpha phi_a 0 pulse({pa1*vdd} {pa2*vdd} 125n 1n 1n 118n 250n)
Vphb phi_b 0 pulse({pb1*vdd} {pb2*vdd} 120n 1n 1n 129n 250n)

* ---- instance A ----
VsA csA punA dc 0 ac {pac} sin(0 {ampl} 2meg)
LcA pupA clA 2.5u
RcA clA csA 1.6 noisy=0
CftA pupA 0 10p
XA vdda 0 pupA punA prepA prenA vcm iba phi_a phi_b npx_preamp lpv={plpv} lpi={plpi} cpv={pcpv} cpi={pcpi}
ClpA prepA 0 3.5p
ClnA prenA 0 3.5p
BcmA cmxA 0 v = 0.5*v(prepA)+0.5*v(prenA)-v(vcm)+v(xa.vbref)
LcmA cmxA xa.cmc 1e3

* ---- instance B: small-signal reference ----
VsB csB punB dc 0 ac 0 sin(0 {ampl/10} 2meg)
LcB pupB clB 2.5u
RcB clB csB 1.6 noisy=0
CftB pupB 0 10p
XB vddb 0 pupB punB prepB prenB vcm ibb phi_a phi_b npx_preamp
ClpB prepB 0 3.5p
ClnB prenB 0 3.5p
BcmB cmxB 0 v = 0.5*v(prepB)+0.5*v(prenB)-v(vcm)+v(xb.vbref)
LcmB cmxB xb.cmc 1e3

.control
set num_threads=1
save vdda#branch
* ---------------- operating point: supply ----------------
op
let supply_ma = -1000*i(vdda)
echo "supply_ma = $&supply_ma"

* ---------------- closed-loop response ----------------
save prepA prenA
ac dec 40 100k 1g
let hd = v(prepA)-v(prenA)
let hmag = mag(hd)
let hph = 180/pi*cph(hd)
meas ac g_lf find hmag at=100k
meas ac gain_2mhz find hmag at=2meg
meas ac ph2 find hph at=2meg
let phase_2mhz_deg = -ph2
let g3 = g_lf/sqrt(2)
meas ac f3 when hmag=g3 fall=1
let f3db_mhz = f3/1e6
let gpk = maximum(hmag)/g_lf
let gain = gain_2mhz
echo "gain = $&gain"
set gainv = $&gain
echo "f3db_mhz = $&f3db_mhz"
echo "phase_2mhz_deg = $&phase_2mhz_deg"
echo "gain_lf = $&g_lf"
echo "peaking = $&gpk"

* ---------------- input noise at 2 MHz (default solver) ----------------
save all
noise v(prepA,prenA) vsA lin 1 2meg 2meg
let noise_nv = 1e9*inoise_spectrum
echo "noise_nv = $&noise_nv"
delete all

* ---------------- differential loop: Middlebrook ----------------
save xa.sa xa.ga v.xa.vpa#branch
alterparam pac=0
alterparam plpv=1
reset
ac dec 40 100k 1g
let tv = -v(xa.sa)/v(xa.ga)
set pv = $curplot
alterparam plpv=0
alterparam plpi=1
reset
ac dec 40 100k 1g
let ir = i(v.xa.vpa)
let ti = -ir/(1+ir)
let tv = {$pv}.tv
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_deg = 180+phc
let f_cross_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "f_cross_mhz = $&f_cross_mhz"

* ---------------- CMFB loop, phi_b high (C_S across C_C) ----------------
save xa.cmc xa.cmg v.xa.vpc#branch
alterparam plpi=0
alterparam pcpv=1
reset
ac dec 40 100k 1g
let tv = -v(xa.cmc)/v(xa.cmg)
set pv = $curplot
alterparam pcpv=0
alterparam pcpi=1
reset
ac dec 40 100k 1g
let ir = i(v.xa.vpc)
let ti = -ir/(1+ir)
let tv = {$pv}.tv
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcb when tmag=1 fall=1
meas ac phb find tph at=fcb
let cmfb_pm_b_deg = 180+phb
set cmb = $&cmfb_pm_b_deg

* ---------------- CMFB loop, phi_a high (C_S out) ----------------
alterparam pa1=1
alterparam pb1=0
alterparam pb2=0
alterparam pcpi=0
alterparam pcpv=1
reset
ac dec 40 100k 1g
let tv = -v(xa.cmc)/v(xa.cmg)
set pv = $curplot
alterparam pcpv=0
alterparam pcpi=1
reset
ac dec 40 100k 1g
let ir = i(v.xa.vpc)
let ti = -ir/(1+ir)
let tv = {$pv}.tv
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fca when tmag=1 fall=1
meas ac pha find tph at=fca
let cmfb_pm_a_deg = 180+pha
let cmfb_pm_b_deg = $cmb
let cmfb_pm_deg = cmfb_pm_b_deg
if cmfb_pm_a_deg < cmfb_pm_deg
  let cmfb_pm_deg = cmfb_pm_a_deg
end
echo "cmfb_pm_b_deg = $&cmfb_pm_b_deg"
echo "cmfb_pm_a_deg = $&cmfb_pm_a_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* ---------------- compression: transient at 0.3 V differential output peak ----------------
* the phases run; A's input gives 0.3 V peak at the output by the AC gain, B's is ten times smaller
let ampv = 0.3/$gainv
set ampvs = $&ampv
alterparam pcpi=0
alterparam pac=1
alterparam pa1=0
alterparam pb1=1
alterparam ampl=$&ampv
reset
save prepA prenA prepB prenB vcm
tran 0.1n 5u 3u 0.25n
linearize
let w = 2*pi*2e6
let da = v(prepA)-v(prenA)
let db = v(prepB)-v(prenB)
let ta = time-3e-6
let ia = integ(da*sin(w*time))
let qa = integ(da*cos(w*time))
let ib = integ(db*sin(w*time))
let qb = integ(db*cos(w*time))
let n = length(time)-1
let span = ta[n]
let aa = 2*sqrt(ia[n]^2+qa[n]^2)/span
let ab = 2*sqrt(ib[n]^2+qb[n]^2)/span
let vout_pk = aa
echo "fundamentals: A $&aa, B $&ab, input $ampvs"
let compression_pct = abs(100*(1-aa/(10*ab)))
let cm = 0.5*(v(prepA)+v(prenA))
let icm = integ(cm)
let vout_cm = icm[n]/span
let vout_cm_err_mv = abs(1000*(vout_cm-v(vcm)[0]))
echo "vout_pk = $&vout_pk"
echo "compression_pct = $&compression_pct"
echo "vout_cm = $&vout_cm"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
.endc
.end

preamp bench: npx_preamp with its pick-up coil, feedthrough, integrator load and the real npx_bias
* Figures: gain (|v(prep)-v(pren)| / EMF at 2 MHz), f3db_mhz (-3 dB against 100 kHz), phase_2mhz_deg
* (lag, positive), noise_nv (input noise at 2 MHz referred to the coil's EMF), compression_pct
* (|gain drop| at 0.3 V differential output peak), pm_deg, cmfb_pm_deg, supply_ma (the preamp alone),
* cm_op_err_mv (|output CM - vcm| in a plain operating point), cm_settle_err_mv (|output CM - vcm|,
* averaged over one 2 MHz period, 1 us after the phases start); also ib_ua (bias current from
* npx_bias), gain_lf, peaking, f_cross_mhz (differential loop crossover), cmfb_cross_mhz,
* noise_bw_nv_rtmhz (noise_nv x sqrt(f3db_mhz): the plan's 3.5 nV/rtHz over 12 MHz is 12.1),
* vout_pk, vout_cm, vout_cm_err_mv.
* Bias as in the whole circuit: npx_bias (own supply, so that supply_ma is the preamp's) feeds ib_pre
* to the preamp (3.38 uA at ss_cold, 5.06 tt, 5.10 ss_hot, 5.29 ff_cold); its other outputs end in
* diode-connected NMOS of W/L 2/1; vcmc takes the board's 10 nF and is the preamp's vcm. In the
* settling transient, 1 mA at 2 MHz into vcmc stands for the coil current's return (8 mV of
* common-mode ripple); the compression transient runs without it, because the ripple reaches the
* input differentially through the bench's one-sided C_FT and coil (a few uV, the same in A and B),
* which the ratio A / 10 B would count as compression.
* Phases as in the whole circuit: static (phi_b high, phi_a low) while RST_N is low, then 4 MHz,
* non-overlapping, from t = 1 us.
* Instance A carries every analysis; instance B (input / 10, its own bias) is the small-signal
* reference of the compression transient, run on the same time steps; each fundamental is a DFT
* over 4 periods.
* The coil: EMF source, 2.5 uH, 1.6 ohm (noiseless here: the preamp's noise is the figure), and
* C_FT = 10 pF from pup to the primary, an AC ground in this bench.
* Load: 3.5 pF per side (the integrator's C_S with its switches).
* No .ic, no nodeset, no element inside the cell: the operating point is the circuit's own.
*
* Loops (Middlebrook double injection, at the probe sources inside the cell), with the input source
* silent: the differential loop between the summing nodes and the OTA gates; the CMFB loop between
* cmc and the sinks' gates.

.param plpv=0 plpi=0 pcpv=0 pcpi=0
.param ampl=37m pac=1 rip=1m

VddA vdda 0 {vdd}
VddB vddb 0 {vdd}
VddR vddr 0 {vdd}
* 4 MHz non-overlapping phases from t = 1 us, 1 ns edges: phi_b high until 1.120 us, then
* phi_a high 1.126-1.244 us, phi_b 1.250-1.370 us, ...
Vpha phi_a 0 pulse(0 {vdd} 1.125u 1n 1n 118n 250n)
Vphb phi_b 0 pulse({vdd} 0 1.120u 1n 1n 129n 250n)

* ---- bias, as in the whole circuit ----
XbA vddr 0 idA ibA io1A io2A vcmA npx_bias
XdA1 idA idA 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XdA2 io1A io1A 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XdA3 io2A io2A 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CvA vcmA 0 10n
IrA 0 vcmA dc 0 sin(0 {rip} 2meg)
XbB vddr 0 idB ibB io1B io2B vcmB npx_bias
XdB1 idB idB 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XdB2 io1B io1B 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XdB3 io2B io2B 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CvB vcmB 0 10n
IrB 0 vcmB dc 0 sin(0 {rip} 2meg)
* ib_pre through a 0 V source, to print the bias current
VibA ibA ibxA 0

* ---- instance A ----
VsA csA punA dc 0 ac {pac} sin(0 {ampl} 2meg)
LcA pupA clA 2.5u
RcA clA csA 1.6 noisy=0
CftA pupA 0 10p
XA vdda 0 pupA punA prepA prenA vcmA ibxA phi_a phi_b npx_preamp lpv={plpv} lpi={plpi} cpv={pcpv} cpi={pcpi}
ClpA prepA 0 3.5p
ClnA prenA 0 3.5p

* ---- instance B: small-signal reference ----
VsB csB punB dc 0 ac 0 sin(0 {ampl/10} 2meg)
LcB pupB clB 2.5u
RcB clB csB 1.6 noisy=0
CftB pupB 0 10p
XB vddb 0 pupB punB prepB prenB vcmB ibB phi_a phi_b npx_preamp
ClpB prepB 0 3.5p
ClnB prenB 0 3.5p

.control
set num_threads=1
save vdda#branch vibA#branch prepA prenA vcmA
* ---------------- plain operating point: supply, bias, output common mode ----------------
op
let supply_ma = -1000*i(vdda)
let ib_ua = 1e6*i(vibA)
let cm_op_err_mv = abs(1000*(0.5*(v(prepA)+v(prenA))-v(vcmA)))
echo "supply_ma = $&supply_ma"
echo "ib_ua = $&ib_ua"
echo "cm_op_err_mv = $&cm_op_err_mv"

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
set f3v = $&f3db_mhz
echo "phase_2mhz_deg = $&phase_2mhz_deg"
echo "gain_lf = $&g_lf"
echo "peaking = $&gpk"

* ---------------- input noise at 2 MHz (default solver) ----------------
save all
noise v(prepA,prenA) vsA lin 1 2meg 2meg
let noise_nv = 1e9*inoise_spectrum
echo "noise_nv = $&noise_nv"
* noise over the bandwidth: the plan budgets 3.5 nV/rtHz over 12 MHz, 12.1 in these units
let noise_bw_nv_rtmhz = noise_nv*sqrt($f3v)
echo "noise_bw_nv_rtmhz = $&noise_bw_nv_rtmhz"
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

* ---------------- CMFB loop ----------------
save xa.cmc xa.cmg v.xa.vpc#branch
alterparam plpi=0
alterparam pcpv=1
reset
ac dec 40 10k 1g
let tv = -v(xa.cmc)/v(xa.cmg)
set pv = $curplot
alterparam pcpv=0
alterparam pcpi=1
reset
ac dec 40 10k 1g
let ir = i(v.xa.vpc)
let ti = -ir/(1+ir)
let tv = {$pv}.tv
let tl = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcm when tmag=1 fall=1
meas ac phm find tph at=fcm
let cmfb_pm_deg = 180+phm
let cmfb_cross_mhz = fcm/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_cross_mhz = $&cmfb_cross_mhz"

* ---------------- transient: common-mode settling ----------------
* from the plain operating point, phases from 1.12 us, vcm ripple on, no input; common mode averaged
* over one 2 MHz period from 1 us after the phases start
alterparam pcpi=0
alterparam pac=0
alterparam ampl=0
reset
save prepA prenA vcmA
tran 0.2n 2.7u 0 0.5n
linearize
let cme = 0.5*(v(prepA)+v(prenA))-v(vcmA)
meas tran cmavg avg cme from=2.12u to=2.62u
let cm_settle_err_mv = abs(1000*cmavg)
echo "cm_settle_err_mv = $&cm_settle_err_mv"

* ---------------- transient: compression ----------------
* A's input gives 0.3 V peak at the output by the AC gain, B's is ten times smaller; no vcm ripple;
* fundamentals over 3 to 5 us
let ampv = 0.3/$gainv
set ampvs = $&ampv
alterparam pac=1
alterparam ampl=$&ampv
alterparam rip=0
reset
save prepA prenA prepB prenB vcmA
tran 0.1n 5u 0 0.25n
linearize
let cme = 0.5*(v(prepA)+v(prenA))-v(vcmA)
let w = 2*pi*2e6
let da = v(prepA)-v(prenA)
let db = v(prepB)-v(prenB)
let das = da*sin(w*time)
let dac = da*cos(w*time)
let dbs = db*sin(w*time)
let dbc = db*cos(w*time)
meas tran ia integ das from=3u to=5u
meas tran qa integ dac from=3u to=5u
meas tran ib integ dbs from=3u to=5u
meas tran qb integ dbc from=3u to=5u
let span = 2e-6
let aa = 2*sqrt(ia^2+qa^2)/span
let ab = 2*sqrt(ib^2+qb^2)/span
let vout_pk = aa
echo "fundamentals: A $&aa, B $&ab, input $ampvs"
let compression_pct = abs(100*(1-aa/(10*ab)))
meas tran cmtail avg cme from=3u to=5u
let vout_cm_err_mv = abs(1000*cmtail)
meas tran vcm_avg avg v(vcmA) from=3u to=5u
let vout_cm = cmtail + vcm_avg
echo "vout_pk = $&vout_pk"
echo "compression_pct = $&compression_pct"
echo "vout_cm = $&vout_cm"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
.endc
.end

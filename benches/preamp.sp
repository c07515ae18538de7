preamp bench: npx_preamp with its pick-up coil, feedthrough, integrator load and the real npx_bias
* Figures: gain (|v(prep)-v(pren)| / EMF at 2 MHz), f3db_mhz (-3 dB against 100 kHz), phase_2mhz_deg
* (lag, positive), noise_nv (input noise at 2 MHz referred to the coil's EMF), compression_pct
* (|gain drop| at 0.3 V differential output peak), pm_deg (differential loop), cmfb_pm_deg (common-mode
* loop), supply_ma (the preamp alone, averaged over one 2 MHz period in steady switching),
* cm_err_mv (|output CM - vcm| in steady switching, averaged over one 2 MHz period 1.5 us after the
* reset's release), cm_op_err_mv (|output CM - vcm| in the plain operating point, reset held),
* cmfb_ring_pct and cmfb_settle_ns (common-mode kick with switching, below); also ib_ua (bias current from
* npx_bias), gain_lf, peaking, f_cross_mhz, cmfb_cross_mhz, noise_bw_nv_rtmhz (noise_nv x sqrt(f3db_mhz):
* the plan's 3.5 nV/rtHz over 12 MHz is 12.1), vout_pk, vout_cm, vout_cm_err_mv.
* Bias as in the whole circuit: npx_bias (own supply, so that supply_ma is the preamp's) feeds ib_pre
* to the preamp; its other outputs end in diode-connected NMOS of W/L 2/1; vcmc takes the board's 10 nF and
* is the preamp's vcm. In the transients without input, 1 mA at 2 MHz into vcmc stands for the coil current's
* return (16 mV pp of common-mode ripple); the compression transient runs without it, because the ripple
* reaches the input differentially through the bench's one-sided C_FT and coil (a few uV, the same in A and
* B), which the ratio A / 10 B would count as compression.
* Phases and reset as in the whole circuit: phi_b high, phi_a low and rsti high (outputs held at vcm, the
* CMFB's capacitors preset) from t = 0; the 4 MHz non-overlapping phases from 1.12 us, still in reset (the
* phase aligner's lock time); rsti falls at 1.5 us.
* Instance A carries every analysis; instance B (input / 10, its own bias) is the small-signal
* reference of the compression transient, run on the same time steps; each fundamental is a DFT
* over 4 periods.
* The coil: EMF source, 2.5 uH, 1.6 ohm (noiseless here: the preamp's noise is the figure), and
* C_FT = 10 pF from pup to the primary, an AC ground in this bench.
* Load: 3.5 pF per side (the integrator's C_S with its switches).
*
* Small-signal runs (gain, noise, loops) need an operating point with the reset released, which the SC CMFB
* alone does not define (no DC path to cmc; in the circuit its charge is preset in reset). The bench puts in
* the SC CMFB's averaged model: from each output to cmc, vcm - vbref (a VCVS) in series with 1/(f C_S) =
* 1 Mohm (C_S = 0.25 pF switched at 4 MHz), with the phases static in phi_a (C_S on vcm and vbref, so that
* it is not counted twice). At DC it gives V(out) - V(cmc) = vcm - vbref, as the refresh makes it. The
* transients run without it (1e15 ohm).
* Loops by Blackman's formula at the output port, with no probe in the cell: T = Z_ol / Z_cl - 1, where Z_cl
* is the port impedance (differential, or common mode) and Z_ol the same with the controlled source killed:
* the input pair's gm (differential loop) or the sinks' gm (CMFB loop), cancelled in AC only by bench VCCSs
* between each device's drain and source, controlled by its V_GS through a 0.16 Hz high-pass (gm from the
* operating point; device names of the schematic). On the former cell, which had 0 V probes inside, this read
* 75.5 deg (differential) and 69.5 deg (CMFB) at tt where Middlebrook's double injection read 72.6 and 69.2
* (docs/notes/preamp-sc-cmfb.md).
* Common-mode kicks with switching: 20 uA into each output for 20 ns, at 3.65 us (inside phi_a) and at 4.60 us
* (ending with phi_b); the run is repeated without the kicks on the same time steps and the difference is the
* kicks' response: cmfb_ring_pct (cmfb_ring_sc_pct for the second kick) is its largest excursion of the
* opposite sign after the first peak, in % of that peak (a two-pole loop of 45 deg phase margin rings by about
* 23%), cmfb_settle_ns (cmfb_settle_sc_ns) the time from the kick's end until it stays within 1 mV.
* Newton gets 1000 iterations for the operating points: at ss_hot the default 100 ended in gmin and source
* stepping failures and a transient operating point far off
.option itl1=1000
.param ampl=37m pac=1 rip=1m idf=0 icm=0 rsv=1e15 kick=0 rsh=1 pa0=0 pb0=1

VddA vdda 0 {vdd}
VddB vddb 0 {vdd}
VddR vddr 0 {vdd}
* 4 MHz non-overlapping phases from t = 1.12 us, 1 ns edges: phi_b high until 1.120 us, then
* phi_a high 1.126-1.244 us, phi_b 1.250-1.370 us, ...; reset until 1.5 us
Vpha phi_a 0 pulse({pa0*vdd} {vdd} 1.125u 1n 1n 118n 250n)
Vphb phi_b 0 pulse({pb0*vdd} 0 1.120u 1n 1n 129n 250n)
Vrst rsti 0 pwl(0 {rsh*vdd} 1.5u {rsh*vdd} 1.501u 0)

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
XA vdda 0 pupA punA prepA prenA vcmA ibxA phi_a phi_b rsti npx_preamp
ClpA prepA 0 3.5p
ClnA prenA 0 3.5p
* port injections: differential (idf) and common mode (icm); the kick (kick = 1)
IpA 0 prepA dc 0 ac {idf+icm} pwl(0 0 3.65u 0 3.651u {kick*20u} 3.669u {kick*20u} 3.67u 0 4.6u 0 4.601u {kick*20u} 4.619u {kick*20u} 4.62u 0)
InA 0 prenA dc 0 ac {icm-idf} pwl(0 0 3.65u 0 3.651u {kick*20u} 3.669u {kick*20u} 3.67u 0 4.6u 0 4.601u {kick*20u} 4.619u {kick*20u} 4.62u 0)
* the SC CMFB's averaged model for the small-signal runs (see above)
EsvA prepA sva vcmA xa.vbref 1
RsvA sva xa.cmc {rsv}
EsvB prenA svb vcmA xa.vbref 1
RsvB svb xa.cmc {rsv}
* gm cancellers (gain 0 but in the killed runs)
Ek1 k1 0 xa.sa xa.tail 1
Ck1 k1 k1h 1
Rk1 k1h 0 1
Gk1 xa.tail xa.fa k1h 0 0
Ek2 k2 0 xa.sb xa.tail 1
Ck2 k2 k2h 1
Rk2 k2h 0 1
Gk2 xa.tail xa.fb k2h 0 0
Ek9 k9 0 xa.cmc xa.s9 1
Ck9 k9 k9h 1
Rk9 k9h 0 1
Gk9 xa.s9 xa.na k9h 0 0
Ek10 k10 0 xa.cmc xa.s10 1
Ck10 k10 k10h 1
Rk10 k10h 0 1
Gk10 xa.s10 xa.nb k10h 0 0

* ---- instance B: small-signal reference ----
VsB csB punB dc 0 ac 0 sin(0 {ampl/10} 2meg)
LcB pupB clB 2.5u
RcB clB csB 1.6 noisy=0
CftB pupB 0 10p
XB vddb 0 pupB punB prepB prenB vcmB ibB phi_a phi_b rsti npx_preamp
ClpB prepB 0 3.5p
ClnB prenB 0 3.5p

.control
set num_threads=1
save vdda#branch vibA#branch prepA prenA vcmA
* ---------------- plain operating point in reset: output common mode held ----------------
op
let ib_ua = 1e6*i(vibA)
let cm_op_err_mv = abs(1000*(0.5*(v(prepA)+v(prenA))-v(vcmA)))
echo "ib_ua = $&ib_ua"
echo "cm_op_err_mv = $&cm_op_err_mv"

* ---------------- small-signal runs: reset released, the CMFB's steady state by the bench ----------------
alterparam rsv=1meg
alterparam rsh=0
alterparam pa0=1
alterparam pb0=0
reset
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

* ---------------- gm of the killed devices ----------------
op
let gm1 = @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm2 = @m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm9 = @m.xa.xm9.msky130_fd_pr__nfet_01v8[gm]
let gm10 = @m.xa.xm10.msky130_fd_pr__nfet_01v8[gm]
set gm1v = "$&gm1"
set gm2v = "$&gm2"
set gm9v = "$&gm9"
set gm10v = "$&gm10"
let cmc_v = v(xa.cmc)
let vbref_v = v(xa.vbref)
echo "cmc_v = $&cmc_v"
echo "vbref_v = $&vbref_v"

* ---------------- differential loop: Blackman at the output port ----------------
save prepA prenA vcmA
alterparam pac=0
alterparam idf=1
reset
ac dec 40 100k 1g
let zcl = (v(prepA)-v(prenA))/2
set pcl = $curplot
alter gk1 gain = $gm1v
alter gk2 gain = $gm2v
ac dec 40 100k 1g
let zol = (v(prepA)-v(prenA))/2
let zcl = {$pcl}.zcl
let tl = zol/zcl - 1
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm_deg = 180+phc
let f_cross_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "f_cross_mhz = $&f_cross_mhz"
alter gk1 gain = 0
alter gk2 gain = 0

* ---------------- CMFB loop: Blackman at the output port ----------------
alterparam idf=0
alterparam icm=1
reset
ac dec 40 10k 1g
let zcl = (v(prepA)+v(prenA))/2
set pcl = $curplot
alter gk9 gain = $gm9v
alter gk10 gain = $gm10v
ac dec 40 10k 1g
let zol = (v(prepA)+v(prenA))/2
let zcl = {$pcl}.zcl
let tl = zol/zcl - 1
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fcm when tmag=1 fall=1
meas ac phm find tph at=fcm
let cmfb_pm_deg = 180+phm
let cmfb_cross_mhz = fcm/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_cross_mhz = $&cmfb_cross_mhz"
alter gk9 gain = 0
alter gk10 gain = 0

* ---------------- transient: compression ----------------
* A's input gives 0.3 V peak at the output by the AC gain, B's is ten times smaller; no vcm ripple;
* fundamentals over 3 to 5 us
let ampv = 0.3/$gainv
set ampvs = $&ampv
alterparam icm=0
alterparam rsv=1e15
alterparam rsh=1
alterparam pa0=0
alterparam pb0=1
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
* ---------------- transients: the cell's own common mode, with switching ----------------
* from the plain operating point in reset (no bench element on the CMFB), vcm ripple on, no input; common
* mode and supply averaged over one 2 MHz period from 1.5 us after the reset's release
alterparam pac=0
alterparam ampl=0
alterparam rip=1m
reset
save prepA prenA vcmA vdda#branch
tran 0.2n 5.8u 0 0.5n
linearize
let cme = 0.5*(v(prepA)+v(prenA))-v(vcmA)
meas tran cmavg avg cme from=3.0u to=3.5u
meas tran idd avg i(vdda) from=3.0u to=3.5u
let cm_err_mv = abs(1000*cmavg)
let supply_ma = -1000*idd
echo "cm_err_mv = $&cm_err_mv"
echo "supply_ma = $&supply_ma"
let cm0 = cme
set p0 = $curplot
* the same run with two common-mode kicks: 3.65 us, inside phi_a (C_S away from the outputs: the
* continuous loop through C_C alone), and 4.60 us, ending with phi_b (C_S leaves with part of the kick's
* charge, which the refresh then takes back over the next cycles)
alterparam kick=1
reset
save prepA prenA vcmA
tran 0.2n 5.8u 0 0.5n
linearize
let cme = 0.5*(v(prepA)+v(prenA))-v(vcmA)
let dk = cme - {$p0}.cm0
let dka = abs(dk)
foreach kw 1 2
  if $kw = 1
    set t0 = 3.65u
    set t1 = 4.55u
    set te = 3.67u
  else
    set t0 = 4.60u
    set t1 = 5.80u
    set te = 4.62u
  end
  meas tran pk max dka from=$t0 to=$t1
  meas tran tpk max_at dka from=$t0 to=$t1
  * the sign of the first peak, then the largest excursion of the other sign after it
  meas tran dpk find dk at=tpk
  let sgn = dpk/abs(dpk)
  let dks = sgn*dk
  meas tran opp min dks from=tpk to=$t1
  let ring = 100*0.5*(abs(opp)-opp)/pk
  meas tran tset when dka=1m fall=last from=$t0 to=$t1
  let tsn = (tset-$te)*1e9
  let kmv = 1000*pk
  if $kw = 1
    echo "cmfb_kick_mv = $&kmv"
    echo "cmfb_ring_pct = $&ring"
    echo "cmfb_settle_ns = $&tsn"
  else
    echo "cmfb_kick_sc_mv = $&kmv"
    echo "cmfb_ring_sc_pct = $&ring"
    echo "cmfb_settle_sc_ns = $&tsn"
  end
end
.endc
.end

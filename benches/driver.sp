* npx_driver bench: sensor load, 2 MHz carrier, real bias, figures at the corner signoff supplies
* (no .lib and no .temp: signoff supplies models, temperature, seed and .param vdd)
*
* The bias is the project's npx_bias (its ib_drv feeds the driver; its other outputs end in diode NMOS loads of
* W/L 2/1; its vcmc pin carries the board's 10 nF and is the primary's return). The load is the sensor model
* (plate at 4 mm), pick-up open but for 1 Gohm to vcmc. One ngspice run, alterparam + reset:
*   1. drive 1.0: i_peak_ma, phase_deg, idc_ua, supply_ma (the driver's vdda only), ib_ua
*   2. drive 1.2: hd3_dbc, hd3_rej_db, swing_vpp, composite_margin_mv, xswing_mv, ring_mv
*   3. drive 1.2 into a forced drv staircase: out_window_vpp
*   4. AC loop gain of the X loop at five class-AB states: xloop_pm_deg (smallest), xloop_gain_2mhz_db
*   5. .noise (default solver): inoise_pa, pickup_noise_uv
* i is the coil current (probe vpr, positive from drv through R_S into prip); the phase is taken from the
* voltage across R_S, v(drv) - v(prip), against -v(car) at the car pin. Spectra are single-bin DFTs over the
* last two whole periods (5 to 6 us) after 5 us of settling.
*
* ring_mv: largest residue of v(drv) over the last two periods once its mean and first five harmonics are taken
*   out (an oscillation or ringing of the output tank shows here; a clean output leaves a few mV).
* xswing_mv: peak-to-peak swing of the summing node X at 1.2x.
* out_window_vpp: the coil is disconnected and drv and prip are tied to a forced voltage that steps from
*   vdd/2 - 0.4 V to vdd/2 + 0.4 V in 25 mV steps (0.75 us each, the last 0.5 us, one period, measured) with
*   the carrier at 1.2x. The window is the contiguous range of levels around vdd/2 over which the positive and
*   the negative peak of the output current each stay within 1 % of their value at vdd/2.
* composite_margin_mv: min over one 1.2x period of V_DS - V_DSAT (BSIM's vdsat) of the four composite devices.
* xloop: drv and prip held at vdd/2, a DC current drawn from X sets the class-AB state (0, +-0.5 and +-1.0 times
*   the replica's share of the 1.2x peak, i_peak12/20). No source inside the cell: the loop is measured by two
*   injections from the bench, each with the loop closed. The amp sees u = v(x) - v(xref) (its pair's two
*   gates) and drives gp, and gn through its mirror; gp = G u whatever drives u.
*   (1) AC at xref, the amp's reference input, through 1 uF (switched in for this run only: cinj, else 1 aF):
*       v(x) = L v(xref) / (1 + L) and v(gp) = -G v(xref) / (1 + L), so A = v(x)/v(gp) = -L/G;
*   (2) AC current into X (Iinj): B = v(gp)/v(x) = G.
*   T = -A B = L is the loop gain broken at the amp's X gate (the in-cell series probe's definition); the margin
*   is 180 deg - |arg T| at |T| = 1, arg wrapped to +-180 deg (docs/notes/driver-loop-probe.md).
* inoise_pa: coil-current noise density at 2 MHz (a 1 ohm transresistance copy of i(vpr)); pickup_noise_uv:
*   rms noise across pup-pun from 0.1 to 50 MHz, weighted by a first-order 12 MHz low pass (the preamp's band).
.include ../sensor/npx_sensor.spice
.param car_amp=0.1
.param drive=1.0
* load switches: normal (sensor) or window (forced drv)
.param rcoil=1m rforce=1G rhold=1G ixo=0
vsup vsup 0 {vdd}
* the driver's supply current only (the bias block has its own budget)
vmeas vsup vdda 0
Xb vsup 0 ibd ib_pre ib_ota1 ib_ota2 vcmc npx_bias
XLpre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLo1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLo2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vib ibd ib 0
vcar carin 0 dc {vdd/2} sin({vdd/2} {car_amp*drive} 2e6) ac 1
rcar carin car 50
Xdut vdda 0 car ib drv prip vcmc npx_driver
* primary (sensor model) and its return: vcmc from npx_bias, with the board's 10 nF
vpr prip pc 0
Rsw pc pcl {rcoil}
Xs pcl vcmc pup pun npx_sensor pos=4
Rpup pup vcmc 1G
Rpun pun vcmc 1G
Cvc vcmc 0 10n
.ic v(vcmc)={vdd/2}
* coil current as a voltage (1 V/A) for the noise run
Hi ni 0 vpr 1
* window test: forced level, applied to drv and prip together so that R_S carries nothing
vf fl 0 pwl(0 {vdd/2-0.4}
+ 0.75u {vdd/2-0.4} 0.751u {vdd/2-0.375} 1.5u {vdd/2-0.375} 1.501u {vdd/2-0.35} 2.25u {vdd/2-0.35} 2.251u {vdd/2-0.325}
+ 3u {vdd/2-0.325} 3.001u {vdd/2-0.3} 3.75u {vdd/2-0.3} 3.751u {vdd/2-0.275} 4.5u {vdd/2-0.275} 4.501u {vdd/2-0.25}
+ 5.25u {vdd/2-0.25} 5.251u {vdd/2-0.225} 6u {vdd/2-0.225} 6.001u {vdd/2-0.2} 6.75u {vdd/2-0.2} 6.751u {vdd/2-0.175}
+ 7.5u {vdd/2-0.175} 7.501u {vdd/2-0.15} 8.25u {vdd/2-0.15} 8.251u {vdd/2-0.125} 9u {vdd/2-0.125} 9.001u {vdd/2-0.1}
+ 9.75u {vdd/2-0.1} 9.751u {vdd/2-0.075} 10.5u {vdd/2-0.075} 10.501u {vdd/2-0.05} 11.25u {vdd/2-0.05} 11.251u {vdd/2-0.025}
+ 12u {vdd/2-0.025} 12.001u {vdd/2} 12.75u {vdd/2} 12.751u {vdd/2+0.025} 13.5u {vdd/2+0.025} 13.501u {vdd/2+0.05}
+ 14.25u {vdd/2+0.05} 14.251u {vdd/2+0.075} 15u {vdd/2+0.075} 15.001u {vdd/2+0.1} 15.75u {vdd/2+0.1} 15.751u {vdd/2+0.125}
+ 16.5u {vdd/2+0.125} 16.501u {vdd/2+0.15} 17.25u {vdd/2+0.15} 17.251u {vdd/2+0.175} 18u {vdd/2+0.175} 18.001u {vdd/2+0.2}
+ 18.75u {vdd/2+0.2} 18.751u {vdd/2+0.225} 19.5u {vdd/2+0.225} 19.501u {vdd/2+0.25} 20.25u {vdd/2+0.25} 20.251u {vdd/2+0.275}
+ 21u {vdd/2+0.275} 21.001u {vdd/2+0.3} 21.75u {vdd/2+0.3} 21.751u {vdd/2+0.325} 22.5u {vdd/2+0.325} 22.501u {vdd/2+0.35}
+ 23.25u {vdd/2+0.35} 23.251u {vdd/2+0.375} 24u {vdd/2+0.375} 24.001u {vdd/2+0.4} 24.75u {vdd/2+0.4})
Rfd fl drv {rforce}
Rfp fl prip {rforce}
* loop-gain test: drv and prip held at vdd/2 (absorbs the DC output current), a DC current ixo drawn from X
* sets the class-AB state; vinj drives xref through Cinj, Iinj's AC drives X (two runs per state)
vhold hl 0 {vdd/2}
Rhd hl drv {rhold}
Rhp hl prip {rhold}
Iinj xdut.x 0 dc {ixo} ac 0
.param cinj=1e-18
vinj ninj 0 dc 0 ac 0
Cinj ninj xdut.xref {cinj}
.control
let w = 2*pi*2e6
option klu
* ---------- 1: drive 1.0 ----------
save i(vpr) v(car) v(drv) v(prip) i(vmeas) i(vib)
tran 0.25n 6u 5u 0.25n
linearize i(vpr) v(car) v(drv) v(prip) i(vmeas) i(vib)
let vr = v(drv) - v(prip)
let ia1 = 2*mean(i(vpr)*cos(w*time))
let ib1 = 2*mean(i(vpr)*sin(w*time))
let i_peak_ma = 1e3*sqrt(ia1^2 + ib1^2)
let ra1 = 2*mean(vr*cos(w*time))
let rb1 = 2*mean(vr*sin(w*time))
let ca1 = -2*mean(v(car)*cos(w*time))
let cb1 = -2*mean(v(car)*sin(w*time))
* x = a cos(wt) + b sin(wt) has phase atan2(-b, a); the angle from -v(car) to v_R, positive when i leads
let dph = 180/pi*atan((ra1*cb1 - ca1*rb1)/(ra1*ca1 + rb1*cb1))
let phase_signed_deg = dph
let phase_deg = abs(dph)
let idc_ua = 1e6*abs(mean(i(vpr)))
let supply_ma = 1e3*mean(i(vmeas))
let ib_ua = 1e6*mean(i(vib))
echo "i_peak_ma = $&i_peak_ma"
echo "phase_deg = $&phase_deg"
echo "phase_signed_deg = $&phase_signed_deg"
echo "idc_ua = $&idc_ua"
echo "supply_ma = $&supply_ma"
echo "ib_ua = $&ib_ua"
* ---------- 2: drive 1.2 ----------
alterparam drive=1.2
reset
save i(vpr) v(drv) v(xdut.x)
+ @m.xdut.xan.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xan.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xbn.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xbn.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdut.xap.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xap.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xbp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 0.25n 6u 5u 0.25n
let man = abs(@m.xdut.xan.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xan.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let mbn = abs(@m.xdut.xbn.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xbn.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let map = abs(@m.xdut.xap.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xap.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mbp = abs(@m.xdut.xbp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cm = vecmin(man)
if vecmin(mbn) < cm
  let cm = vecmin(mbn)
end
if vecmin(map) < cm
  let cm = vecmin(map)
end
if vecmin(mbp) < cm
  let cm = vecmin(mbp)
end
let composite_margin_mv = 1e3*cm
let swing_vpp = vecmax(v(drv)) - vecmin(v(drv))
let xswing_mv = 1e3*(vecmax(v(xdut.x)) - vecmin(v(xdut.x)))
echo "swing_vpp = $&swing_vpp"
echo "composite_margin_mv = $&composite_margin_mv"
echo "xswing_mv = $&xswing_mv"
linearize i(vpr) v(drv)
let ia1 = 2*mean(i(vpr)*cos(w*time))
let ib1 = 2*mean(i(vpr)*sin(w*time))
let ia3 = 2*mean(i(vpr)*cos(3*w*time))
let ib3 = 2*mean(i(vpr)*sin(3*w*time))
let hd3_dbc = 10*log10((ia3^2 + ib3^2)/(ia1^2 + ib1^2))
let hd3_rej_db = -hd3_dbc
let i_peak12_ma = 1e3*sqrt(ia1^2 + ib1^2)
let res = v(drv) - mean(v(drv))
let k = 1
while k < 6
  let ak = 2*mean(v(drv)*cos(k*w*time))
  let bk = 2*mean(v(drv)*sin(k*w*time))
  let res = res - ak*cos(k*w*time) - bk*sin(k*w*time)
  let k = k + 1
end
let ring_mv = 1e3*vecmax(abs(res))
echo "i_peak12_ma = $&i_peak12_ma"
echo "hd3_dbc = $&hd3_dbc"
echo "hd3_rej_db = $&hd3_rej_db"
echo "ring_mv = $&ring_mv"
let irep_pk = i_peak12_ma*1e-3/20
let ixh = 0.5*irep_pk
set ixs0 = 0
set ixs1 = "$&ixh"
set ixs2 = "-$&ixh"
set ixs3 = "$&irep_pk"
set ixs4 = "-$&irep_pk"
* ---------- 3: output window, drive 1.2 into a forced drv ----------
alterparam rcoil=1G
alterparam rforce=1m
reset
save i(vf) v(fl)
tran 0.5n 24.75u 0 0.5n
linearize i(vf) v(fl)
* output current into drv = -i(vf); level k (0..32) occupies k x 0.75 us to (k+1) x 0.75 us, its last 0.5 us measured
let dt = time[1] - time[0]
let pkp = vector(33)
let pkn = vector(33)
let k = 0
while k < 33
  let i1 = floor((k*0.75u + 0.25u)/dt)
  let i2 = floor((k*0.75u + 0.75u)/dt) - 1
  let seg = -i(vf)[i1,i2]
  let pkp[k] = vecmax(seg)
  let pkn[k] = -vecmin(seg)
  let k = k + 1
end
let kl = 16
let kh = 16
let go = 1
while go > 0
  let go = 0
  if kl > 0
    let j = kl - 1
    if abs(pkp[j]/pkp[16] - 1) <= 0.01
      if abs(pkn[j]/pkn[16] - 1) <= 0.01
        let kl = j
        let go = 1
      end
    end
  end
end
let go = 1
while go > 0
  let go = 0
  if kh < 32
    let j = kh + 1
    if abs(pkp[j]/pkp[16] - 1) <= 0.01
      if abs(pkn[j]/pkn[16] - 1) <= 0.01
        let kh = j
        let go = 1
      end
    end
  end
end
let out_window_vpp = 0.025*(kh - kl)
let il = floor((kl*0.75u + 0.5u)/dt)
let ih = floor((kh*0.75u + 0.5u)/dt)
let win_low_v = v(fl)[il]
let win_high_v = v(fl)[ih]
echo "out_window_vpp = $&out_window_vpp"
echo "win_low_v = $&win_low_v"
echo "win_high_v = $&win_high_v"
* ---------- 4: X-loop gain at five class-AB states (replica current 0, +-0.5 and +-1.0 of its 1.2x peak) ----------
alterparam rforce=1G
alterparam rhold=1m
alterparam drive=1.0
alterparam cinj=1u
alter @vcar[acmag] = 0
set pmmin = 360
set t2min = 1000
set fcmax = 0
foreach ixv $ixs0 $ixs1 $ixs2 $ixs3 $ixs4
  alterparam ixo = $ixv
  reset
  alter @vcar[acmag] = 0
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  op
  ac dec 20 1e5 3e9
  let a1 = v(xdut.x)/v(xdut.gp)
  set pinj = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1e5 3e9
  let t = -(v(xdut.gp)/v(xdut.x))*{$pinj}.a1
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac xl_fc when tmag=0
  meas ac xl_ph find tph at=xl_fc
  meas ac xl_t2 find tmag at=2e6
  let phw = xl_ph - 360*floor((xl_ph + 180)/360)
  let pmk = 180 - abs(phw)
  if pmk < $pmmin
    set pmmin = "$&pmk"
  end
  if xl_t2 < $t2min
    set t2min = "$&xl_t2"
  end
  if xl_fc > $fcmax
    set fcmax = "$&xl_fc"
  end
end
echo "xloop_pm_deg = $pmmin"
echo "xloop_gain_2mhz_db = $t2min"
echo "xloop_fc_max_hz = $fcmax"
* ---------- 5: noise (default solver: KLU breaks .noise) ----------
alterparam rhold=1G
alterparam rcoil=1m
alterparam ixo=0
alterparam cinj=1e-18
alter @iinj[acmag] = 0
alter @vcar[acmag] = 1
option sparse
reset
* coil-current noise at 2 MHz: the middle point of a three-point sweep
noise v(ni) vcar lin 3 1.9e6 2.1e6
setplot previous
let inoise_pa = 1e12*onoise_spectrum[1]
echo "inoise_pa = $&inoise_pa"
* pick-up noise: 4996 points of 10 kHz from 0.1 to 50 MHz, rectangle rule on the weighted density
reset
noise v(pup,pun) vcar lin 4991 0.1e6 50e6
setplot previous
let fq = frequency
let wgt = onoise_spectrum^2/(1 + (fq/12e6)^2)
let pickup_noise_uv = 1e6*sqrt(mean(wgt)*(50e6 - 0.1e6))
let en2m_nv = 1e9*onoise_spectrum[190]
echo "pickup_noise_uv = $&pickup_noise_uv"
echo "pickup_density_2mhz_nv = $&en2m_nv"
.endc

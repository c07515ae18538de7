* npx_driver bench: coil load, 2 MHz carrier, figures at the corner signoff supplies
* (no .lib and no .temp: signoff supplies models, temperature, seed and .param vdd)
*
* Runs (one ngspice run, alterparam + reset):
*   1. drive 1.0: i_peak_ma, phase_deg, idc_ua, supply_ma
*   2. drive 1.2: hd3_dbc, swing_vpp, composite_margin_mv
*   3. drive 1.2 into a forced drv staircase: out_window_vpp
*   4. AC loop gain of the X loop at three class-AB states: xloop_pm_deg (smallest), xloop_gain_2mhz_db
* i is the coil current (probe vpr, positive from drv through R_S into prip); the phase is taken from the
* voltage across R_S, v(drv) - v(prip), against -v(car) at the car pin. Spectra are single-bin DFTs over the
* last two whole periods (5 to 6 us) after 5 us of settling.
*
* out_window_vpp: the coil is disconnected and drv and prip are tied to a forced voltage that steps from
* vdd/2 - 0.45 V to vdd/2 + 0.45 V in 50 mV steps (1 us each, the second period measured) with the carrier at
* 1.2x. The window is the contiguous range of levels around vdd/2 over which the positive and the negative
* peak of the output current each stay within 1 % of their value at vdd/2.
* composite_margin_mv: min over one 1.2x period of V_DS - V_DSAT (BSIM's vdsat) of the four composite devices.
* xloop: drv held at vdd/2, a DC current drawn from X (0, +-60 uA: replica currents of 0 and +-1.2 mA out),
* AC injected by the cell's 0 V hook vlg at the error amp's gate; T = -v(x)/v(xs).
.param car_amp=0.1
.param drive=1.0
* load switches: normal (coil) or window (forced drv)
.param rcoil=1m rforce=1G rhold=1G ixo=0
vsup vsup 0 {vdd}
* the cell's supply current only (ib comes from the bias block's budget)
vmeas vsup vdda 0
Iib vsup ib 5u
vcar carin 0 dc {vdd/2} sin({vdd/2} {car_amp*drive} 2e6)
rcar carin car 50
Xdut vdda 0 car ib drv prip vcmc npx_driver
* primary coil and its return
vpr prip pc 0
Rsw pc pcl {rcoil}
Lc pcl lc 2.5u
Rc lc vcmc 1.6
Cvc vcmc 0 10n
Rvc vcmc vh 2.5k
vvh vh 0 {vdd/2}
.ic v(vcmc)={vdd/2}
* window test: forced level, applied to drv and prip together so that R_S carries nothing
vf fl 0 pwl(0 {vdd/2-0.45}
+ 1u {vdd/2-0.45} 1.001u {vdd/2-0.40} 2u {vdd/2-0.40} 2.001u {vdd/2-0.35} 3u {vdd/2-0.35} 3.001u {vdd/2-0.30}
+ 4u {vdd/2-0.30} 4.001u {vdd/2-0.25} 5u {vdd/2-0.25} 5.001u {vdd/2-0.20} 6u {vdd/2-0.20} 6.001u {vdd/2-0.15}
+ 7u {vdd/2-0.15} 7.001u {vdd/2-0.10} 8u {vdd/2-0.10} 8.001u {vdd/2-0.05} 9u {vdd/2-0.05} 9.001u {vdd/2}
+ 10u {vdd/2} 10.001u {vdd/2+0.05} 11u {vdd/2+0.05} 11.001u {vdd/2+0.10} 12u {vdd/2+0.10} 12.001u {vdd/2+0.15}
+ 13u {vdd/2+0.15} 13.001u {vdd/2+0.20} 14u {vdd/2+0.20} 14.001u {vdd/2+0.25} 15u {vdd/2+0.25} 15.001u {vdd/2+0.30}
+ 16u {vdd/2+0.30} 16.001u {vdd/2+0.35} 17u {vdd/2+0.35} 17.001u {vdd/2+0.40} 18u {vdd/2+0.40} 18.001u {vdd/2+0.45}
+ 19u {vdd/2+0.45})
Rfd fl drv {rforce}
Rfp fl prip {rforce}
* loop-gain test: drv and prip held at vdd/2 (absorbs the DC output current), a DC current ixo drawn from X
* sets the class-AB state, and the cell's 0 V hook vlg in series with the error amp's input injects the AC
vhold hl 0 {vdd/2}
Rhd hl drv {rhold}
Rhp hl prip {rhold}
Iinj xdut.x 0 {ixo}
.option klu
.control
let w = 2*pi*2e6
* ---------- 1: drive 1.0 ----------
save i(vpr) v(car) v(drv) v(prip) i(vmeas)
tran 0.25n 6u 5u 0.25n
linearize i(vpr) v(car) v(drv) v(prip) i(vmeas)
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
echo "i_peak_ma = $&i_peak_ma"
echo "phase_deg = $&phase_deg"
echo "phase_signed_deg = $&phase_signed_deg"
echo "idc_ua = $&idc_ua"
echo "supply_ma = $&supply_ma"
* ---------- 2: drive 1.2 ----------
alterparam drive=1.2
reset
save i(vpr) v(drv)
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
let dmax = vecmax(v(drv))
let dmin = vecmin(v(drv))
let swing_vpp = dmax - dmin
echo "swing_vpp = $&swing_vpp"
echo "composite_margin_mv = $&composite_margin_mv"
linearize i(vpr)
let ia1 = 2*mean(i(vpr)*cos(w*time))
let ib1 = 2*mean(i(vpr)*sin(w*time))
let ia3 = 2*mean(i(vpr)*cos(3*w*time))
let ib3 = 2*mean(i(vpr)*sin(3*w*time))
let hd3_dbc = 10*log10((ia3^2 + ib3^2)/(ia1^2 + ib1^2))
let i_peak12_ma = 1e3*sqrt(ia1^2 + ib1^2)
echo "i_peak12_ma = $&i_peak12_ma"
echo "hd3_dbc = $&hd3_dbc"
* ---------- 3: output window, drive 1.2 into a forced drv ----------
alterparam rcoil=1G
alterparam rforce=1m
reset
save i(vf) v(fl)
tran 0.5n 19u 0 0.5n
linearize i(vf) v(fl)
* output current into drv = -i(vf); level k (0..18) occupies k us to k+1 us, its second period is measured
let dt = time[1] - time[0]
let pkp = vector(19)
let pkn = vector(19)
let k = 0
while k < 19
  let i1 = floor((k*1u + 0.5u)/dt)
  let i2 = floor((k*1u + 1u)/dt) - 1
  let seg = -i(vf)[i1,i2]
  let pkp[k] = vecmax(seg)
  let pkn[k] = -vecmin(seg)
  let k = k + 1
end
let kl = 9
let kh = 9
let go = 1
while go > 0
  let go = 0
  if kl > 0
    let j = kl - 1
    if abs(pkp[j]/pkp[9] - 1) <= 0.01
      if abs(pkn[j]/pkn[9] - 1) <= 0.01
        let kl = j
        let go = 1
      end
    end
  end
end
let go = 1
while go > 0
  let go = 0
  if kh < 18
    let j = kh + 1
    if abs(pkp[j]/pkp[9] - 1) <= 0.01
      if abs(pkn[j]/pkn[9] - 1) <= 0.01
        let kh = j
        let go = 1
      end
    end
  end
end
let out_window_vpp = 0.05*(kh - kl)
let il = floor((kl*1u + 0.75u)/dt)
let ih = floor((kh*1u + 0.75u)/dt)
let win_low_v = v(fl)[il]
let win_high_v = v(fl)[ih]
echo "out_window_vpp = $&out_window_vpp"
echo "win_low_v = $&win_low_v"
echo "win_high_v = $&win_high_v"
* ---------- 4: X-loop gain at three class-AB states (replica current 0, +-60 uA, i.e. 0 and +-1.2 mA out) ----------
alterparam rforce=1G
alterparam rhold=1m
alter @v.xdut.vlg[acmag] = 1
set pmmin = 360
set t2min = 1000
foreach ixv 0 60u -60u
  alterparam ixo = $ixv
  reset
  alter @v.xdut.vlg[acmag] = 1
  op
  ac dec 20 1e5 3e9
  let t = -v(xdut.x)/v(xdut.xs)
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac xl_fc when tmag=0
  meas ac xl_ph find tph at=xl_fc
  meas ac xl_t2 find tmag at=2e6
  let pmk = 180 + xl_ph
  if pmk < $pmmin
    set pmmin = "$&pmk"
  end
  if xl_t2 < $t2min
    set t2min = "$&xl_t2"
  end
end
echo "xloop_pm_deg = $pmmin"
echo "xloop_gain_2mhz_db = $t2min"
.endc

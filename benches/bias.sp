npx_bias: operating point, start-up from supply ramps, outputs, VCMC buffer
* Each ib output feeds a block's diode-connected NMOS; here a diode of the size the blocks use (W/L = 2/1).
* VCMC carries the board's 10 nF (Cext, through the 0 V ammeter Vc) and a bench current source Iinj (DC load
* iload, positive into vcmc: the buffer sinks it; AC 1 A for the impedance and loop runs).
* Figures:
*   start-up: the supply ramps in 1 ns, 10 us and 100 us (the plan's range); the bias current must reach its
*     final value (startup_spread_pct) and the start-up injector must be off afterwards (startup_vsg_v, its
*     V_SG); vcmc_startup_err_mv, the largest |VCMC - vdda/2| 200 us after each ramp;
*   ib_ua; vcmc_err_mv (no load), vcmc_err_src_mv (buffer sourcing 250 uA), vcmc_err_snk_mv (sinking 250 uA),
*     all |VCMC - vdda/2|;
*   supply_ua: the bias core (beta multiplier, start-up and the four 5 uA outputs); vcmc_buf_ua: the VCMC
*     buffer and its reference (the cell's supply current less the core's devices' currents);
*   zout_dc_ohm: |VCMC / I| at 1 Hz, no load; zout_2mhz_ohm: the same at 2 MHz with the 10 nF (what the coil
*     current sees); zbuf_2mhz_ohm: the buffer's own output impedance at 2 MHz (VCMC over the current into the
*     cell's pin);
*   vcmc_pm_deg: the lowest phase margin of the buffer's loop with the 10 nF over loads of -250, 0 and +250 uA
*     (and each of them); vcmc_fc_khz, crossover at no load;
*   vcmc_sc_err_mv, vcmc_sc_ripple_mv: |mean VCMC - vdda/2| and peak-to-peak VCMC with the coil's return
*     (1 mA at 2 MHz) and 20 pF switched at 8 MHz between VCMC and a node 0.1 V above vdda/2 (the integrators'
*     top plates, 16 uA on average), over the last 2 us of a 40 us run.
* Loop probe (in the bench, not the cell): the buffer's sense and output are the same pin, so the loop is
* broken by current injection at VCMC. Of the injected current, i(Vc) enters the 10 nF and the rest the cell;
* their ratio, (G_loop + Y_o) / (s C), is the loop gain where the 10 nF's impedance is far below the output
* devices' (100 kohm or so against 160 ohm at 100 kHz), i.e. around the crossover.
.param tr=1n iload=0 scon=0 v0=0
Vdd vdda 0 dc {vdd} pwl(0 {v0*vdd} {tr} {vdd})
Xb vdda 0 ib1 ib2 ib3 ib4 vcmc npx_bias
Vm1 ib1 d1 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vc cx 0 0
Cext vcmc cx 10n
Iinj 0 vcmc dc {iload} ac 1
* coil return and switched-capacitor load (only in the last run, scon = 1)
Icoil 0 vcmc dc 0 sin(0 {scon*1m} 2meg)
Vtop top 0 {vdd/2+0.1}
Vsw8 sw8 0 pulse(0 {scon} 0 1n 1n 60n 125n)
Ssc1 vcmc csc sw8 0 swm
Ssc2 top csc 0 sw8 swm
Csc csc 0 20p
.model swm sw vt=0.5 vh=0.05 ron=100 roff=1e12
.control
set num_threads=1
* ---- start-up from three ramps; the first run also gives the operating point figures
let ibs = 0
let ibmin = 1e9
let vsgmax = 0
let vcsu = 0
foreach t 1e-9 1e-5 1e-4
  alterparam tr=$t
  reset
  let tstop = $t + 200e-6
  let tfrom = tstop - 5e-6
  save vdda vcmc xb.x vm1#branch vdd#branch @m.xb.xm3.msky130_fd_pr__pfet_01v8[id] @m.xb.xm4.msky130_fd_pr__pfet_01v8[id] @m.xb.xo1.msky130_fd_pr__pfet_01v8[id] @m.xb.xo2.msky130_fd_pr__pfet_01v8[id] @m.xb.xo3.msky130_fd_pr__pfet_01v8[id] @m.xb.xo4.msky130_fd_pr__pfet_01v8[id] @m.xb.xmsu1.msky130_fd_pr__pfet_01v8[id] @m.xb.xmsu3.msky130_fd_pr__pfet_01v8[id]
  tran 50n $&tstop 0 200n
  meas tran ib_end avg i(Vm1) from=$&tfrom to=$&tstop
  meas tran vx_end avg v(xb.x) from=$&tfrom to=$&tstop
  meas tran vc_end avg v(vcmc) from=$&tfrom to=$&tstop
  let ibu = ib_end*1e6
  let vdde = v(vdda)[length(v(vdda))-1]
  let vsg = vdde - vx_end
  let vce = abs(vc_end - 0.5*vdde)*1000
  echo "ramp $t: ib = $&ibu uA, start-up injector V_SG = $&vsg V, |VCMC - vdda/2| = $&vce mV"
  let ibs = ibs + ibu
  let ibmin = min(ibmin, ibu)
  let vsgmax = max(vsgmax, vsg)
  let vcsu = max(vcsu, vce)
end
* every ramp must end at the same current (within 2%) with the injector off
let startup_spread_pct = 100*(ibs/3 - ibmin)/(ibs/3)
echo "startup_spread_pct = $&startup_spread_pct"
echo "startup_vsg_v = $&vsgmax"
echo "vcmc_startup_err_mv = $&vcsu"
* ---- operating point (after the slowest ramp)
meas tran vcmcv avg v(vcmc) from=$&tfrom to=$&tstop
meas tran idd avg i(Vdd) from=$&tfrom to=$&tstop
* the core's devices on vdda (schematic names): M3, M4, the four outputs, the start-up leg and injector
let icore = @m.xb.xm3.msky130_fd_pr__pfet_01v8[id] + @m.xb.xm4.msky130_fd_pr__pfet_01v8[id]
let icore = icore + @m.xb.xo1.msky130_fd_pr__pfet_01v8[id] + @m.xb.xo2.msky130_fd_pr__pfet_01v8[id]
let icore = icore + @m.xb.xo3.msky130_fd_pr__pfet_01v8[id] + @m.xb.xo4.msky130_fd_pr__pfet_01v8[id]
let icore = icore + @m.xb.xmsu1.msky130_fd_pr__pfet_01v8[id] + @m.xb.xmsu3.msky130_fd_pr__pfet_01v8[id]
meas tran icorem avg icore from=$&tfrom to=$&tstop
let ib_ua = ib_end*1e6
let vcmc_err_mv = abs(vcmcv - 0.5*vdde)*1000
let vcmc_v = vcmcv
let supply_ua = abs(icorem)*1e6
let vcmc_buf_ua = -idd*1e6 - supply_ua
let supply_total_ua = -idd*1e6
echo "ib_ua = $&ib_ua"
echo "vcmc_err_mv = $&vcmc_err_mv"
echo "vcmc_v = $&vcmc_v"
echo "supply_ua = $&supply_ua"
echo "vcmc_buf_ua = $&vcmc_buf_ua"
echo "supply_total_ua = $&supply_total_ua"
* ---- loads: DC error, output impedance, loop gain
alterparam tr=1n
* results are kept in shell variables: each analysis makes a new plot, and vectors of the old one go out of scope
set pmmin = 1000
foreach il 0 -250e-6 250e-6
  alterparam iload=$il
  reset
  op
  let vce = abs(v(vcmc) - 0.5*v(vdda))*1000
  set vcev = "$&vce"
  ac dec 20 1 100meg
  let icell = 1 - i(vc)
  let t = icell/i(vc)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  meas ac fc when tm=1 fall=1
  meas ac ph find tp at=fc
  let pm = 180 + ph
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  let zm = mag(v(vcmc))
  let zb = mag(v(vcmc)/icell)
  meas ac z1 find zm at=1
  meas ac z2 find zm at=2meg
  meas ac zb2 find zb at=2meg
  let fck = fc/1000
  echo "load $il A into vcmc: |VCMC - vdda/2| = $vcev mV, phase margin $&pm deg at $&fck kHz"
  if $il = 0
    set pm0 = "$&pm"
    set fc0 = "$&fck"
    set zdc = "$&z1"
    set z2m = "$&z2"
    set zb2m = "$&zb2"
  end
  if $il < 0
    set esrc = "$vcev"
    set pmsrc = "$&pm"
  end
  if $il > 0
    set esnk = "$vcev"
    set pmsnk = "$&pm"
  end
end
echo "vcmc_err_src_mv = $esrc"
echo "vcmc_err_snk_mv = $esnk"
echo "zout_dc_ohm = $zdc"
echo "zout_2mhz_ohm = $z2m"
echo "zbuf_2mhz_ohm = $zb2m"
echo "vcmc_pm_deg = $pmmin"
echo "vcmc_pm0_deg = $pm0"
echo "vcmc_pm_src_deg = $pmsrc"
echo "vcmc_pm_snk_deg = $pmsnk"
echo "vcmc_fc_khz = $fc0"
* ---- coil return and switched capacitors, from the operating point
alterparam iload=0
alterparam scon=1
alterparam v0=1
reset
save vcmc vdda
tran 2n 40u 0 5n
meas tran vsc avg v(vcmc) from=38u to=40u
meas tran vmax max v(vcmc) from=38u to=40u
meas tran vmin min v(vcmc) from=38u to=40u
let vcmc_sc_err_mv = abs(vsc - 0.5*v(vdda)[length(v(vdda))-1])*1000
let vcmc_sc_ripple_mv = (vmax - vmin)*1000
echo "vcmc_sc_err_mv = $&vcmc_sc_err_mv"
echo "vcmc_sc_ripple_mv = $&vcmc_sc_ripple_mv"
.endc
.end

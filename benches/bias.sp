npx_bias: operating point, start-up from supply ramps, outputs
* Each ib output feeds a block's diode-connected NMOS; here a diode of the size the blocks use (W/L = 2/1).
* Start-up: the supply ramps in 1 ns, 10 us and 100 us (the plan's range); the bias current must reach its
* final value and the start-up injector must be off afterwards (its gate within 0.1 V of vdda).
.param tr=1n
Vdd vdda 0 pwl(0 0 {tr} {vdd})
Xb vdda 0 ib1 ib2 ib3 ib4 vcmc npx_bias
Vm1 ib1 d1 0
XD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cext vcmc 0 10n
.control
set num_threads=1
* ---- start-up from three ramps; the first run also gives the operating point figures
let ibs = 0
let ibmin = 1e9
let vsgmax = 0
foreach t 1e-9 1e-5 1e-4
  alterparam tr=$t
  reset
  let tstop = $t + 200e-6
  let tfrom = tstop - 5e-6
  tran 50n $&tstop 0 200n
  meas tran ib_end avg i(Vm1) from=$&tfrom to=$&tstop
  meas tran vx_end avg v(xb.x) from=$&tfrom to=$&tstop
  let ibu = ib_end*1e6
  let vsg = v(vdda)[length(v(vdda))-1] - vx_end
  echo "ramp $t: ib = $&ibu uA, start-up injector V_SG = $&vsg V"
  let ibs = ibs + ibu
  let ibmin = min(ibmin, ibu)
  let vsgmax = max(vsgmax, vsg)
end
* every ramp must end at the same current (within 2%) with the injector off (V_SG < 0.1 V)
let startup_spread_pct = 100*(ibs/3 - ibmin)/(ibs/3)
echo "startup_spread_pct = $&startup_spread_pct"
echo "startup_vsg_v = $&vsgmax"
* ---- operating point (after the slowest ramp)
meas tran vcmcv find v(vcmc) at=$&tstop
meas tran idd avg i(Vdd) from=$&tfrom to=$&tstop
let ib_ua = ib_end*1e6
let vcmc_err_mv = abs(vcmcv - 0.5*v(vdda)[length(v(vdda))-1])*1000
let vcmc_v = vcmcv
let supply_ua = -idd*1e6
echo "ib_ua = $&ib_ua"
echo "vcmc_err_mv = $&vcmc_err_mv"
echo "vcmc_v = $&vcmc_v"
echo "supply_ua = $&supply_ua"
.endc
.end

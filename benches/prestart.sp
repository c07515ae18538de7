prestart: npx_preamp's start-up from a supply ramp with no operating point, fed by npx_bias
* The preamp and its bias as in the whole circuit, before RST_N's release: npx_bias (the preamp's ib, its
* other outputs into diode-connected NMOS of W/L 2/1 as in the bias bench; VCMC with the board's 10 nF is the
* preamp's vcm), the pick-up coil (2.5 uH, 1.6 ohm) across pup and pun, 3.5 pF of integrator load per side,
* the preamp held in reset (rsti high, phi_b high, phi_a low, as npx_clkgen holds them until the aligner locks).
* The preamp takes its supply through the 0 V ammeter Vmp.
* Runs: the operating point (the reference, supply at vdd), then the supply ramping from 0 V in 0.1 us, 20 us
* and 100 us with every node at 0 V at t = 0 (uic), each run 150 us past the ramp's end.
* Figures (each ramp's is echoed too):
*   startup_err_pct: the largest |I_pre - I_pre,op| / I_pre,op over the ramps, I_pre averaged over the last
*     5 us of each run (a preamp left in its zero-current state reads about 40 to 45%);
*   startup_vbp_err_mv: the largest |vbp - vbp,op| (the PMOS reference gate) at the same time;
*   startup_us: the longest time from the ramp's end until I_pre stays within 2% of its operating point's;
*   startup_su_v: the largest V(su) at the same time, the gate of the start-up device XMSU3 (off: far below
*     its threshold).
.param tr=1n
Vdd vdda 0 dc {vdd} pwl(0 0 {tr} {vdd})
Vmp vdda vddp 0
Xb vdda 0 id ib io1 io2 vcmc npx_bias
XD1 id id 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 io2 io2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cext vcmc 0 10n
Lc pup cl 2.5u
Rc cl pun 1.6
Cla prep 0 3.5p
Clb pren 0 3.5p
Xp vddp 0 pup pun prep pren vcmc ib 0 vdda vdda npx_preamp
.control
set num_threads=1
save vdda vmp#branch xp.vbp xp.su
op
* results are kept in shell variables: each analysis makes a new plot
let iop = i(vmp)
let vbpop = v(xp.vbp)
set iopv = "$&iop"
set vbpopv = "$&vbpop"
let iopm = iop*1000
echo "operating point: I_pre = $&iopm mA, vbp = $&vbpop V"
set errmax = 0
set vbpmax = 0
set tsmax = 0
set sumax = 0
foreach t 1e-7 2e-5 1e-4
  alterparam tr=$t
  reset
  let tstop = $t + 150e-6
  set tstopv = "$&tstop"
  let tfrom = tstop - 5e-6
  set tfromv = "$&tfrom"
  tran 20n $tstopv 0 100n uic
  meas tran iend avg vmp#branch from=$tfromv to=$tstopv
  meas tran vbpend avg xp.vbp from=$tfromv to=$tstopv
  meas tran suend avg xp.su from=$tfromv to=$tstopv
  let err = 100*abs(iend/$iopv - 1)
  let vbe = 1000*abs(vbpend - $vbpopv)
  * settling: the last time after the ramp that I_pre is more than 2% off its operating point's (a preamp that
  * never starts gives the run's length, 150 us)
  let off = abs(vmp#branch/$iopv - 1)
  let late = time*(off gt 0.02)*(time gt $t)
  let tset = (vecmax(late) - $t)*1e6
  if tset < 0
    let tset = 0
  end
  let iendm = iend*1000
  echo "ramp $t s: I_pre = $&iendm mA ($&err % off), vbp off by $&vbe mV, within 2% from $&tset us after the ramp, su at $&suend V"
  let m = max($errmax, err)
  set errmax = "$&m"
  let m = max($vbpmax, vbe)
  set vbpmax = "$&m"
  let m = max($tsmax, tset)
  set tsmax = "$&m"
  let m = max($sumax, suend)
  set sumax = "$&m"
end
echo "startup_err_pct = $errmax"
echo "startup_vbp_err_mv = $vbpmax"
echo "startup_us = $tsmax"
echo "startup_su_v = $sumax"
.endc
.end

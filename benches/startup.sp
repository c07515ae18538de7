Nowprox start-up: from a supply ramp with no operating point to a reading (first review C6)
* Two transients (alterparam, reset): the plate at 4 mm from the operating point, as the readout bench runs it
* (the reference), and the same from nothing: every node at 0 V (uic, no operating point), the supply ramping
* from 0 to vdd in 10 us (the middle of the bias bench's ramps), RST_N low until 60 us (VCMC, with the board's
* 10 nF, is within 5 mV of vdda/2 about 50 us after a fast ramp at ss_cold: bias bench, scratch run of
* 2026-12-21), then the same 27 us as the reference. The carrier and CLK8 run from t = 0: the board's sources
* are up before the front end's supply. benches/startup_post.py compares the two readings and prints the DC
* state at RST_N's release (the coil's DC current over the last two carrier periods, VCMC).
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc) v(vdda)
.control
foreach run ref ramp
  alterparam pos=4
  alterparam sup0=1
  alterparam tsup=1n
  alterparam trel=0.3u
  strcmp isref $run ref
  if $isref = 0
    reset
    tran 5n 27u
  else
    alterparam sup0=0
    alterparam tsup=10u
    alterparam trel=60u
    reset
    tran 5n 87u uic
  end
  wrdata startup_{$run}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc) v(vdda)
end
.endc
.end

Nowprox readout: readings at 1 mm and 4 mm, the +-20% drive step, plate loss, power
* Five transients in one ngspice run (alterparam, reset): plate at 1 mm at 1.0x drive, and again with the
* plate's resistance alone doubled (rps = 2: the plate-loss case of the second review, case 1, folded in here
* from its own bench); at 4 mm at 0.8x, 1.0x and 1.2x. A reading is the first sinc3/32 output whose window
* starts 8 cycles after lock (benches/readout_post.py, which also gives the span, the drive shift, the plate-loss
* shift, integrator 1's swing and each run's DC state at t = 0: the coil's DC current and VCMC).
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) v(xdut.o1p) v(xdut.o1n) i(Vdd) v(vdda) i(l.xs.l1) v(vcmc)
.control
foreach run 1mm 1mm_rp2 4mm 4mm_08 4mm_12
  alterparam pos=4
  alterparam drive=1.0
  alterparam rps=1
  strcmp is1 $run 1mm
  strcmp isr $run 1mm_rp2
  strcmp is08 $run 4mm_08
  strcmp is12 $run 4mm_12
  strcmp is4 $run 4mm
  if $is1 = 0
    alterparam pos=1
  end
  if $isr = 0
    alterparam pos=1
    alterparam rps=2
  end
  if $is08 = 0
    alterparam drive=0.8
  end
  if $is12 = 0
    alterparam drive=1.2
  end
  reset
  tran 5n 27u
  wrdata readout_{$run}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) v(xdut.o1p)-v(xdut.o1n) i(l.xs.l1) v(vcmc)
  if $is4 = 0
    meas tran idd avg i(Vdd) from=3u to=27u
    meas tran vsup avg v(vdda) from=3u to=27u
    let power_mw = -idd*vsup*1000
    echo "power_mw = $&power_mw"
  end
end
.endc
.end

Nowprox readout: readings at 1 mm and 4 mm, the +-20% drive step, power
* The whole front end (npx_afe, every block as transistors) reads the sensor model. Four transients in one
* ngspice run: plate at 1 mm at 1.0x drive, plate at 4 mm at 0.8x, 1.0x and 1.2x. A reading is the first
* sinc3/32 output whose window starts 8 cycles after the phase aligner locks (benches/readout_post.py).
* The carrier is -sin (the driver inverts, so the coil current is +sin and rises through zero at t = 0); CLK8's
* rising edges fall at k x 125 ns + tclk, tclk being the driver's delay at tt; both come through 50 ohm.
* The supply ramps from 0 (no operating point is solved: every latch starts from its reset) and RST_N is
* released once the bias and the driver have settled.
.include ../spice/npx_afe.spice
.include ../sensor/npx_sensor.spice
.param pos=4 drive=1.0 car_amp=0.1 tclk=1n trel=2u
.option klu
Vdd vdda 0 pwl(0 0 0.2u {vdd})
Vcar cars 0 sin({vdd/2} {-car_amp*drive} 2meg)
Rcar cars car 50
Vclk clks 0 pulse(0 {vdd} {tclk} 1n 1n 61.5n 125n)
Rclk clks clk8 50
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
* committed trim code (sign-magnitude): +0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xdut vdda 0 car clk8 rst_n t4 t3 t2 t1 t0 pup pun prip vcmc bs drv npx_afe
Xs prip vcmc pup pun npx_sensor pos={pos}
Cext vcmc 0 10n
.ic v(vcmc)={vdd/2}
.save v(bs) v(xdut.pa) v(xdut.o1p) v(xdut.o1n) i(Vdd)
.control
let tstop = 30e-6
foreach run 1mm 4mm 4mm_08 4mm_12
  if $run eq 1mm
    alterparam pos=1
    alterparam drive=1.0
  end
  if $run eq 4mm
    alterparam pos=4
    alterparam drive=1.0
  end
  if $run eq 4mm_08
    alterparam drive=0.8
  end
  if $run eq 4mm_12
    alterparam drive=1.2
  end
  reset
  tran 20n $&tstop uic
  wrdata readout_$run.txt v(bs) v(xdut.pa) v(xdut.o1p)-v(xdut.o1n)
  if $run eq 4mm
    meas tran idd avg i(Vdd) from=6e-6 to=30e-6
    let power_mw = -idd*v(vdda)[length(v(vdda))-1]*1000
    echo "power_mw = $&power_mw"
  end
end
.endc
.end

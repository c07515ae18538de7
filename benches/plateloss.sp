Nowprox plate loss: the 1 mm reading with the plate's resistance doubled (second review, case 1)
* The modulator samples the pick-up a quarter cycle after the current peak, where the plate's in-phase (loss)
* term of M_eff is at its zero crossing, so the reading should follow w Re(M_eff) alone. Two transients in one
* ngspice run: plate at 1 mm with its resistance as modelled, and doubled (rp_scale = 2: the plate's loss term
* alone changes). The shift is printed in % FS (benches/plateloss_post.py).
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb)
.control
foreach rp 1 2
  alterparam pos=1
  alterparam rps=$rp
  reset
  tran 5n 27u
  wrdata plateloss_{$rp}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb)
end
.endc
.end

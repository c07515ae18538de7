Nowprox DC injection at DRV (review R3): the peak-to-peak reference cancels a DC part of v_R
* Two transients (alterparam, reset), plate at 4 mm, 1.0x drive: without and with 100 uA of DC pushed into DRV
* (20 mV across R_S). Each reading is the mean of four consecutive sinc3/32 outputs, so that the comparison
* resolves 0.1% FS (benches/dcinject_post.py).
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc)
.control
foreach run 0 100
  let i = $run*1e-6
  alterparam idc = $&i
  reset
  tran 5n 51u
  wrdata dcinject_{$run}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc)
end
.endc
.end

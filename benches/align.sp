Nowprox phase aligner: RST_N released in each of the four quarters (review R11)
* Four short transients (alterparam, reset), plate at 4 mm: RST_N rises at 0.33 us + q x 125 ns, q = 0..3, so
* once in each quarter of the carrier. Each run lasts until eight modulator cycles after the latest lock the
* plan allows (two carrier periods after release). benches/align_post.py gives, for each release, the time to
* lock and the phase state after it: every C_REF sample taken at a current peak with the sign its pair expects
* (tp: v_R > 0, tn: v_R < 0) and every C_S opening at a zero crossing, and the phases' alignment to the carrier.
* A reading is not taken here: from lock on the integrators start cleared and the phases stand in the same place
* against the coil current whatever the release quarter, so the readings that follow are the readout bench's.
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) v(xdut.tp) v(xdut.tn) v(xdut.pae) v(drv) v(prip) i(l.xs.l1) v(vcmc)
.control
foreach q 0 1 2 3
  let tr = 0.33e-6 + $q*125e-9
  alterparam trel = $&tr
  reset
  tran 5n 3.8u
  wrdata align_{$q}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) v(xdut.tp) v(xdut.tn) v(xdut.pae) v(drv)-v(prip) i(l.xs.l1) v(vcmc)
  echo "release_ns_$q = $&tr"
end
.endc
.end

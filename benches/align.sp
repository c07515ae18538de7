Nowprox phase aligner: RST_N released in each of the four quarters (review R11)
* Four transients (alterparam, reset), plate at 4 mm: RST_N rises at 0.3 us + q x 125 ns + 30 ns, q = 0..3, so
* once in each quarter of the carrier. The aligner must lock within two carrier periods of each release and the
* four readings must agree within 0.2% FS (benches/align_post.py).
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb)
.control
foreach q 0 1 2 3
  let tr = 0.33e-6 + $q*125e-9
  alterparam trel = $&tr
  reset
  tran 5n 27.5u
  wrdata align_{$q}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb)
  echo "release_ns_$q = $&tr"
end
.endc
.end

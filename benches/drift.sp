Nowprox drift: readings at 1 mm and 4 mm at -40 and 125 C, typical process and supply (stretch row)
* Four transients (alterparam, reset, then option temp: a reset restores the corner's temperature). benches/drift_post.py gives the largest reading change over
* -40 to 125 C per degree, in ppm of the mean span of the two ends. The plan expects about 600 ppm of span per C from R_S's
* temperature coefficient (the reading goes as 1/R_S), against the stretch row's 50.
.include frontend.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc)
.control
foreach tc -40 125
  foreach p 1 4
    alterparam pos=$p
    reset
    option temp=$tc
    tran 5n 27u
    wrdata drift-{$p}-{$tc}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc)
  end
end
.endc
.end

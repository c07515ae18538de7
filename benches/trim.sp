Nowprox feedthrough trim: no-target reading after trim against the same bench without feedthrough
* Five runs in one ngspice run (alterparam, reset), one die: signoff keeps a sample's mismatch across
* alterparam and reset, and each run prints the integrator 1 OTA's input offset at the operating point (in reset,
* a pure mismatch figure) so that benches/trim_post.py can show all five runs are the same die (second review,
* case 5). Runs: no target without C_FT at code 0 (the reference); no target with C_FT at code 0 (before trim);
* no target with C_FT at the committed code; 1 mm and 4 mm with C_FT at the committed code (the span).
* The committed code is the one the datasheet's procedure gives for the sensor's C_FT at typical (trimsearch).
* While that code is 0, the trimmed circuit is the raw one, parameter for parameter: its run then lasts 10 ns
* only (for its die mark, taken as in every run) and the post script takes the raw run's reading for it.
* benches/trim_post.py prints the error before trim (raw against ref), the residual after it (trimmed against
* ref) and, from the same runs, the weight of one code step as run: (trimmed - raw) / code.
* The span that scales the residual ("1% of span") comes from shorter runs at 1 mm and 4 mm, 15.5 us, each read
* as the first settled sinc3/16 output: 3% of the span is all the scaling needs (a sinc3/16 reading carries
* about 0.01 FS of quantization error, the span is about 0.5 FS), and the two runs cost 1.1 transients
* instead of 2 (docs/notes/sim-speed.md). The readings that the rows judge (ref, raw, trimmed) are sinc3/32.
* Each run also prints its DC state at t = 0 (the coil's DC current and VCMC).
.include frontend.inc
.include difference_tolerance.inc
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) v(xdut.xi1.ip) v(xdut.xi1.in) i(l.xs.l1) v(vcmc)
.control
* the committed trim code (docs/datasheet.md, "Feedthrough trim")
set code_committed = 0
foreach run ref raw trimmed s1 s4
  alterparam pos=0
  alterparam cft=9.502p
  alterparam code=$code_committed
  strcmp isref $run ref
  strcmp israw $run raw
  strcmp iss1 $run s1
  strcmp iss4 $run s4
  if $isref = 0
    alterparam cft=0
    alterparam code=0
  end
  if $israw = 0
    alterparam code=0
  end
  if $iss1 = 0
    alterparam pos=1
  end
  if $iss4 = 0
    alterparam pos=4
  end
  strcmp istr $run trimmed
  set same = 0
  if $istr = 0
    if $code_committed = 0
      set same = 1
    end
  end
  reset
  if $same = 1
    tran 5n 10n
    let vd = v(xdut.xi1.ip) - v(xdut.xi1.in)
    meas tran dmark find vd at=0
    let dmark_uv = dmark*1e6
    echo "die_mark_$run = $&dmark_uv"
    echo "trimmed_is_raw = 1"
  else
    set short = 0
    if $iss1 = 0
      set short = 1
    end
    if $iss4 = 0
      set short = 1
    end
    if $short = 1
      tran 5n 15.5u
    else
      tran 5n 27u
    end
    let vd = v(xdut.xi1.ip) - v(xdut.xi1.in)
    meas tran dmark find vd at=0
    let dmark_uv = dmark*1e6
    echo "die_mark_$run = $&dmark_uv"
    wrdata trim_{$run}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) i(l.xs.l1) v(vcmc)
  end
end
.endc
.end

# Fewer devices in every whole-circuit transient: phase lines in pairs, hand-written gates

**Seen.** A whole-circuit transient evaluates every device at every Newton iteration (no bypass:
docs/notes/sim-speed.md), and about 77% of its CPU time is device loading. Of npx_afe's 1,024 MOS, 406 were in
npx_clkgen (180 in its nine npx_dffr, 218 in 49 kit cells). npx_int1 and npx_int2 carried 21 kit inverters
(64 MOS) only to make the complements of lines npx_clkgen had just made, and made those of pa, pb, pbe and rsti
twice, once in each integrator. npx_int1's static trim decode (a code that never changes in a run) took 66 MOS
in kit and2/inv cells.

**Change.**
- Every control line of the integrators' transmission gates leaves npx_clkgen as a pair, X and X_b: X from its
  gate as before, X_b from one inverter on X with the size of the inverter the integrator used to make (inv_2
  or inv_1; 1.2 x inv_2 for pa_b, pb_b and pbe_b, which now drive both integrators). The integrators have no
  inverters left; rsti_b is one inverter for both.
- npx_clkgen's kit cells are hand-written static gates with the kit's topologies and sizes (nfet_01v8 0.65 um,
  pfet_01v8_hvt 1.0 um, the and2/and3 NANDs at 0.42 um), so that the edges stay those of the kit's gates. An
  inv_2 or and2_2 output stage is one two-finger device each way instead of two devices; the aligner's
  found/lock logic is a NAND3 and a NAND2 (lock + found = NAND(!lock, !found)) instead of and3 and or2; the tie
  cell is a tie to vdda.
- npx_int1's trim decode: one NAND (the complement) and one inverter (the selection) per bit and sign, with
  inv_1's sizes.
- MOS: npx_afe 1,024 -> 962 (npx_clkgen 406 -> 424 with the 17 complement inverters inside, npx_int1 331 ->
  269, npx_int2 79 -> 61).

**Readings and speed** (scratch decks rd4 and rd1: one 27 us transient, plate at 4 mm or 1 mm, 1.0x drive, at tt,
read as benches/readout_post.py reads them; 2026-12-21; ngspice's rusage; the machine shared with other runs,
load average about 5 for the first, about 7 for the second):

| run | reading | Newton iterations | time points | rejected | CPU (analysis) |
|---|---|---|---|---|---|
| 4 mm, before | -0.20105 | 115,651 | 25,528 | 4,798 | 799 s |
| 4 mm, after | -0.20081 | 110,688 | 24,928 | 4,398 | 767 s |
| 1 mm, before | 0.29645 | 114,777 | 25,463 | 4,718 | 860 s |
| 1 mm, after | 0.29553 | 111,132 | 25,171 | 4,528 | 830 s |

The 4 mm reading moves by +0.00024 FS, inside the 0.0005 FS the issue allows; the 1 mm reading moves by
-0.00092 FS, outside it (the span by -0.0012 FS): not met, cause not found. The bitstreams differ from the
first four bits after lock on (both runs), then agree for 30 to 40 cycles at a time. The CPU time falls by 4%
(4 mm) and 3.5% (1 mm) under a heavier load; the iterations by 4.3% and 3.2% and the devices by 6%, so about
9% on an equal load: far from the 25% aimed at. The CPU seconds of two runs of the same deck
differed by 18% on this machine (scratch deck e3, 3 us, 82 s and 97 s, the same 12,576 iterations): only the
iteration counts compare well.

**Phase state** (benches/align.sp as a scratch copy on the new netlists, tt, 2026-12-21): wrong_samples 0 of 84
checked, as before; lock at 796.6, 671.5, 546.6 and 421.5 ns for the four release quarters (before: 796.6,
671.6, 546.6, 421.6); phase A's first rise after lock 133.82 to 134.01 ns modulo the period (before: 133.51 to
133.92), spread 0.218 ns (before 0.412). Four 3.8 us runs: 60,426 iterations and 505 s against 64,026 and 513 s.

**Edges** (scratch deck e3, 3 us at 4 mm, tt; a transmission gate counted open once its NMOS gate is below
vdd/2 + 0.35 V and its PMOS gate above vdd/2 - 0.45 V, the later of the two; before against after): every
switch opens within 0.08 ns of its old time (pae +0.03, pbe +0.00, tpe +0.05, tne +0.05, pa -0.03, pb -0.02 ns:
the sampling instants); closing edges move by -0.39 to +0.12 ns, inside the 0.9 ns by which the rising edges
already vary from cycle to cycle (the RC non-overlap sections' slow ramps); the smallest non-overlap gap between
two switch groups is 4.61 ns against 4.67 ns. pr and cmpclk move by under 0.02 ns. (These e3 figures are from
the run before the gd/gdn net fix below; the lines compared do not touch gd or gdn.)

At ss_cold (the same deck e3, 3 us, 2026-12-21): phase A periodic at 250 ns, P alternating, lock at 1126.8 ns;
switch openings within +0.23 ns of before (sampling instants pae +0.03, pbe +0.01, tpe +0.06, tne +0.04 ns),
closings 0.4 to 1.0 ns later, the smallest non-overlap gap 8.52 ns against 7.98 ns; 12,537 iterations against
13,398. A 27 us run at ss_cold was not made in the time.

**The trim bench at default tolerances** (a scratch copy of benches/trim.sp without difference_tolerance.inc, on
the new netlists, tt, 2026-12-21): five runs, 347,457 iterations, 2,549 s of CPU (ref 772 s, raw 816 s, the
trimmed run 19 s, the two 15.5 us span runs 471 s each); no-target reading -0.29437 (code 0), -0.29266 without
C_FT, span (sinc3/16) 49.76%, residual 0.343% of span, die mark spread 0 uV. At the looser tolerance the
same job costs about 1.6 times less (docs/notes/sim-speed.md): dropping difference_tolerance.inc adds about
16 CPU-minutes a trim job at tt, about 150 over the bench's nine jobs (more at ss corners).

**Estimate for the clean-clone CI** (41,153 s of ngspice CPU, 99 min on 8 cores, nearly all of it whole-circuit
transients): with the 3 to 6% fewer iterations measured here (about 9% fewer CPU seconds at equal load), and
the trim bench at default tolerances, about 41,153 x 0.91 + 9,000 x 0.91 = 45,600 s, about 110 min on 8 cores
at the same packing (about 116 min if only the iteration cut counts): under the 120-minute landing limit, not
near the 60-minute aim.

**Tried, not used.**
- Complements taken from the lines' NANDs themselves (sized up to drive the PMOS gates, X = the NAND
  inverted): 930 MOS, but the true lines then wait on the slow, heavily loaded complement. First sizing: switch
  openings up to +1.1 ns late; sized up: openings within 0.14 ns, closings up to +1.4 ns late; the readings
  moved by -0.00085 (4 mm) and +0.00079 FS (1 mm), and the run took more time points (27,028 against 25,528)
  and more iterations (118,505 against 115,651), so no faster.
- .option itl4 = 30 (Newton iterations a time point before the step is cut): the same 12,576 iterations and
  2,880 time points in 3 us as the default 10. The rejected steps (16 to 19% of the time points) are
  truncation-error rejections, not Newton failures.
- A slip found on the way: the first hand-written netlist named gd's internal NAND output "gdn", the name of the
  pa.!D line, so that two gates drove it; the reading at 4 mm moved by 0.003 FS and VCMC at t = 0 by 0.27 mV.
  Every gated line's NAND output is now X_nd.

* npx_clkgen: quarter counter, phase aligner logic, non-overlapping phases, polarity and strobes.
* Kit standard cells (sky130_fd_sc_hd) in SPICE, on vdda/vssa, for the gates; the flip-flops are npx_dffr, which take
* their clocks from one shared clock driver here (the kit's flip-flop makes its own inside: docs/notes/sim-speed.md).
*
* Timing (architecture, "Timing"): CLK8 rising edge k falls at t = k T/4, k = 0 at the current's rising zero
* crossing. q = k mod 4 counts quarters. QA = quarters after a current peak (q odd), QB = after a zero
* crossing (q even). Modulator cycle n = QA(n) + QB(n); polarity P_n = +1 while q is 0 or 1.
*
* Phase aligner (R11): the second comparator strobes DRV-PRIP at CLK8's falling edges (mid-quarter) and its
* latch gives sgn = sign of the current. The mid-quarter signs run +,+,-,- for k = 1,2,3,0 (mod 4), so a
* change from - (held in s1 since the last edge) to + (sgn now) at edge k means k = 1: the counter is
* loaded with q = 1 there (lock). RST_N, synchronised to CLK8, clears the counter, the aligner and lock;
* from its release the phases run, unaligned until lock, while the integrators are held in reset (rsti).
*
* Outputs:
*   pa, pb      : non-overlapping phases, high in QA / QB (gap >= 3 ns at ff_cold: an RC section)
*   pae, pbe    : early copies that fall at the CLK8 edge itself, before pa/pb: the sampling instants
*                 (top-plate switches open on these, input switches on pa/pb: bottom-plate sampling)
*   pr, prn     : polarity P for the OTA's choppers, changed at mid-QA (CLK8's falling edge)
*   tp, tpe, tn, tne : pb/pbe gated by P or by its complement (C_REF tracking pairs; C_S/C_T transfer sign)
*   xp, xn      : pa gated by P / by its complement (C_REF input short, C_CTR transfer sign)
*   g1..g4      : pa.P.D, pa.P.!D, pa.!P.!D, pa.!P.D: C_REF transfer with the sign D (x) P
*   gd, gdn     : pa.D, pa.!D: integrator 2's DAC
*   cmpclk      : loop comparator strobe: high in the second half of QB (integrator 2 is still; D is ready
*                 62 ns before the next QA uses it)
*   aclk        : aligner comparator strobe: CLK8 inverted (evaluates from mid-quarter) until lock, then low
*   rsti        : integrator reset, high until the counter is locked
*   bs          : bitstream, the complement of the loop's decision D (whose DAC charge opposes C_CTR's), so
*                 that its mean is r = c - u, rising as the target nears; valid from a few ns after mid-QB
*                 until the next mid-QB (sample it in QA)
.subckt npx_clkgen vdda vssa clk8 rst_n sgn d dn pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4
+ gd gdn cmpclk aclk rsti bs

* ---- clock driver: CLK8 arrives through 50 ohm with finite edges; two inverters sharpen it. Every flop takes
* ck, ckn (ck inverted one stage earlier: it leads ck) and ckd (ck inverted once more: it lags ck); the flop
* clocked on CLK8's falling edge (pr) takes ckn, ck and cknd. npx_dffr says why each flop needs the three.
* Nine flops, four transmission-gate gates each on ck and ckn: the first two stages are 3x the kit's inv_1.
XIk1n ckn clk8 vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=2.88 ps=2.88
XIk1p ckn clk8 vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XIk2n ck ckn vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=2.88 ps=2.88
XIk2p ck ckn vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
XIk3n ckd ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIk3p ckd ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XIk4n cknd ckn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIk4p cknd ckn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* reset nets inverted once, for the flops' r inputs (rst_n for the synchroniser, rs for the rest)
Xir0 rst_n vssa vssa vdda vdda r0 sky130_fd_sc_hd__inv_1
Xirs rs vssa vssa vdda vdda rsr sky130_fd_sc_hd__inv_1

* Hold: each flop-to-flop path is a clock-to-Q (0.35 ns at tt) plus a gate, against a hold time below 0.1 ns:
* no delay gates are needed. (Counts lost now and then in ngspice came from time steps across a clock edge and
* the trapezoidal rule's ringing, not from the circuit: docs/notes/clkgen-hold-margin.md.)
* ---- reset synchroniser: two flops, so that RST_N may be released in any quarter
Xtie vssa vssa vdda vdda one zero sky130_fd_sc_hd__conb_1
Xr1 one r1 rst_n r0 ck ckn ckd vssa vdda npx_dffr
Xr2 r1 rs rst_n r0 ck ckn ckd vssa vdda npx_dffr

* ---- aligner: s1 = sign at the previous mid-quarter, v1 = s1 holds a real sample
Xs1 sgn s1 rs rsr ck ckn ckd vssa vdda npx_dffr
Xv1 one v1 rs rsr ck ckn ckd vssa vdda npx_dffr
Xs1n s1 vssa vssa vdda vdda s1n sky130_fd_sc_hd__inv_1
Xfnd v1 s1n sgn vssa vssa vdda vdda found sky130_fd_sc_hd__and3_1
Xlkor lock found vssa vssa vdda vdda lockd sky130_fd_sc_hd__or2_1
Xlock lockd lock rs rsr ck ckn ckd vssa vdda npx_dffr

* ---- quarter counter: cleared by RST_N, counts from its release (the phases run, unaligned, while the
* integrators are held in reset); the aligner loads q = 1 once, at the edge where it finds k = 1.
* q0' = !q0 or 1 on load; q1' = q1 ^ q0 or 0 on load.
Xlki lock vssa vssa vdda vdda lockb sky130_fd_sc_hd__inv_1
Xld found lockb vssa vssa vdda vdda loadb sky130_fd_sc_hd__nand2_1
Xq0n loadb q0 vssa vssa vdda vdda q0d sky130_fd_sc_hd__nand2_1
Xq1x q1 q0 vssa vssa vdda vdda q1x sky130_fd_sc_hd__xor2_1
Xq1a loadb q1x vssa vssa vdda vdda q1d sky130_fd_sc_hd__and2_1
Xq0 q0d q0 rs rsr ck ckn ckd vssa vdda npx_dffr
Xq1 q1d q1 rs rsr ck ckn ckd vssa vdda npx_dffr

* ---- quarter flags: xa in QA (q odd), xb in QB
Xq0i q0 vssa vssa vdda vdda xb sky130_fd_sc_hd__inv_1
Xxa q0 vssa vssa vdda vdda xa sky130_fd_sc_hd__buf_1

* ---- non-overlapping phases. pa = xa_d . !pb_d, pb = xb_d . !pa_d.
* Delays are RC sections (res_high_po into a MIM capacitor between two inverters): one section costs four
* transistors, where a chain of kit delay gates long enough for 3 ns at ff_cold costs a hundred and slows
* every whole-circuit transient.
* xa_d: xa delayed by about 1.5 ns (22 kohm x 100 fF), so that pa falls well after pae (pae = xa . pa falls
* with xa itself, at the CLK8 edge).
Xda1 xa vssa vssa vdda vdda xa_i sky130_fd_sc_hd__inv_1
XRda xa_i xa_r vssa sky130_fd_pr__res_high_po w=0.35 l=20
XCda xa_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xda2 xa_r vssa vssa vdda vdda xad sky130_fd_sc_hd__inv_1
Xdb1 xb vssa vssa vdda vdda xb_i sky130_fd_sc_hd__inv_1
XRdb xb_i xb_r vssa sky130_fd_pr__res_high_po w=0.35 l=20
XCdb xb_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xdb2 xb_r vssa vssa vdda vdda xbd sky130_fd_sc_hd__inv_1
Xna xad pbnd vssa vssa vdda vdda pan sky130_fd_sc_hd__nand2_1
Xia pan vssa vssa vdda vdda pa sky130_fd_sc_hd__inv_2
Xnb xbd pand vssa vssa vdda vdda pbn sky130_fd_sc_hd__nand2_1
Xib pbn vssa vssa vdda vdda pb sky130_fd_sc_hd__inv_2
* non-overlap: 60 kohm x 100 fF (tau 6 ns) from one phase's fall to the other's rise: >= 3 ns at ff_cold
Xpa1 pan vssa vssa vdda vdda pa_i sky130_fd_sc_hd__inv_1
XRpa pa_i pa_r vssa sky130_fd_pr__res_high_po w=0.35 l=55
XCpa pa_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xpa2 pa_r vssa vssa vdda vdda pand sky130_fd_sc_hd__inv_1
Xpb1 pbn vssa vssa vdda vdda pb_i sky130_fd_sc_hd__inv_1
XRpb pb_i pb_r vssa sky130_fd_pr__res_high_po w=0.35 l=55
XCpb pb_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xpb2 pb_r vssa vssa vdda vdda pbnd sky130_fd_sc_hd__inv_1
* early phases: fall with xa / xb at the CLK8 edge, rise with pa / pb
Xae xa pa vssa vssa vdda vdda pae sky130_fd_sc_hd__and2_1
Xbe xb pb vssa vssa vdda vdda pbe sky130_fd_sc_hd__and2_1

* ---- polarity P, three copies, each changing only while the phases it gates are low, and each from a
* flip-flop clocked by a CLK8 edge (a flip-flop clocked by an internal phase, as the first cut's was, lost a
* toggle now and then in ngspice: docs/notes/clkgen-polarity-glitch.md):
*   ppb = !q1           changes at even edges (QA to QB), while pb is low: gates pb (C_REF tracking, C_S and
*                       C_T transfer signs)
*   ppa = q1 ^ q0, registered, changes at odd edges (QB to QA), while pa is low: gates pa (C_REF and C_CTR
*                       transfer signs)
*   pr  = ppa taken at CLK8's falling edge, mid-QA: the OTA's choppers flip there, and the transfer re-settles
*                       in the 62 ns left (both choppers flip together, so no charge leaves the summing nodes)
* All three hold P_n for the quarters of cycle n that they serve.
Xppb q1 vssa vssa vdda vdda ppb sky130_fd_sc_hd__inv_2
Xppbn ppb vssa vssa vdda vdda ppbn sky130_fd_sc_hd__inv_2
Xpax q1d q0d vssa vssa vdda vdda ppad sky130_fd_sc_hd__xor2_1
Xppa ppad ppa rs rsr ck ckn ckd vssa vdda npx_dffr
Xppan ppa vssa vssa vdda vdda ppan sky130_fd_sc_hd__inv_2
Xpr ppa pr rs rsr ckn ck cknd vssa vdda npx_dffr
Xpri pr vssa vssa vdda vdda prn sky130_fd_sc_hd__inv_1

* ---- gated phases
Xtp pb ppb vssa vssa vdda vdda tp sky130_fd_sc_hd__and2_1
Xtpe pbe ppb vssa vssa vdda vdda tpe sky130_fd_sc_hd__and2_1
Xtn pb ppbn vssa vssa vdda vdda tn sky130_fd_sc_hd__and2_1
Xtne pbe ppbn vssa vssa vdda vdda tne sky130_fd_sc_hd__and2_1
Xxp pa ppa vssa vssa vdda vdda xp sky130_fd_sc_hd__and2_1
Xxn pa ppan vssa vssa vdda vdda xn sky130_fd_sc_hd__and2_1
Xg1 pa ppa d vssa vssa vdda vdda g1 sky130_fd_sc_hd__and3_1
Xg2 pa ppa dn vssa vssa vdda vdda g2 sky130_fd_sc_hd__and3_1
Xg3 pa ppan dn vssa vssa vdda vdda g3 sky130_fd_sc_hd__and3_1
Xg4 pa ppan d vssa vssa vdda vdda g4 sky130_fd_sc_hd__and3_1
Xgd pa d vssa vssa vdda vdda gd sky130_fd_sc_hd__and2_1
Xgdn pa dn vssa vssa vdda vdda gdn sky130_fd_sc_hd__and2_1

* ---- strobes, reset, bitstream (D inverted)
* the aligner's comparator evaluates while CLK8 is low (from mid-quarter) until lock, then rests: its job is
* done, and a resting StrongARM draws nothing
Xaclk ck lock vssa vssa vdda vdda aclk sky130_fd_sc_hd__nor2_1
* the loop comparator evaluates from the CLK8 falling edge in QB (mid-QB): integrator 2 has been still since
* QA ended, and the decision lands on an edge of the bench's clock, where the simulator takes fine steps (a
* StrongARM strobed from an internal phase regenerated inside one coarse time step, and ngspice let it
* resolve the wrong way: docs/notes/comparator-strobe-timestep.md)
Xcmp ckn xb vssa vssa vdda vdda cmpclk sky130_fd_sc_hd__and2_2
Xrsti lock vssa vssa vdda vdda rsti sky130_fd_sc_hd__inv_2
Xbs d vssa vssa vdda vdda bs sky130_fd_sc_hd__inv_1
.ends npx_clkgen

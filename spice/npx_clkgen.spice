* npx_clkgen: quarter counter, phase aligner logic, non-overlapping phases, polarity and strobes.
* Hand-written static CMOS gates on vdda/vssa, with the kit's sizes (nfet_01v8 0.65 um, pfet_01v8_hvt 1.0 um, as
* sky130_fd_sc_hd's cells) wherever a gate took a kit cell's place, so that the edges stay those of the kit's
* gates; the flip-flops are npx_dffr, which take their clocks from one shared clock driver here (the kit's
* flip-flop makes its own inside: docs/notes/sim-speed.md).
* Every control line of the integrators' transmission gates leaves here as a pair, the line and its complement
* (X and X_b): X from the line's gate as before, X_b from one inverter on X with the size of the inverter that
* each integrator used to make for itself (inv_2 or inv_1; 1.2 x inv_2 where one drives both integrators). The
* integrators carry no inverters of their own (docs/notes/sim-devices.md).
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
*   X_b         : the complement of each of pa pae pb pbe tp tpe tn tne xp xn g1..g4 gd gdn rsti (X inverted
*                 once, one inverter a line for both integrators)
*   bs          : bitstream, the complement of the loop's decision D (whose DAC charge opposes C_CTR's), so
*                 that its mean is r = c - u, rising as the target nears; valid from a few ns after mid-QB
*                 until the next mid-QB (sample it in QA)
.subckt npx_clkgen vdda vssa clk8 rst_n sgn d dn pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4
+ gd gdn cmpclk aclk rsti bs pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b
+ gd_b gdn_b rsti_b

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
XMir0n r0 rst_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMir0p r0 rst_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMirsn rsr rs vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMirsp rsr rs vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold: each flop-to-flop path is a clock-to-Q (0.35 ns at tt) plus a gate, against a hold time below 0.1 ns:
* no delay gates are needed. (Counts lost now and then in ngspice came from time steps across a clock edge and
* the trapezoidal rule's ringing, not from the circuit: docs/notes/clkgen-hold-margin.md.)
* ---- reset synchroniser: two flops, so that RST_N may be released in any quarter (D tied to vdda)
Xr1 vdda r1 rst_n r0 ck ckn ckd vssa vdda npx_dffr
Xr2 r1 rs rst_n r0 ck ckn ckd vssa vdda npx_dffr

* ---- aligner: s1 = sign at the previous mid-quarter, v1 = s1 holds a real sample
Xs1 sgn s1 rs rsr ck ckn ckd vssa vdda npx_dffr
Xv1 vdda v1 rs rsr ck ckn ckd vssa vdda npx_dffr
* found = v1.!s1.sgn (NAND3 and an inverter); lockd = lock + found = NAND(!lock, !found)
XMs1nn s1n s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMs1np s1n s1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfndpa found_b v1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfndpb found_b s1n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfndpc found_b sgn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfndna found_b v1 fnd_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMfndnb fnd_x s1n fnd_y vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMfndnc fnd_y sgn vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMfndin found found_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMfndip found found_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkorpa lockd lockb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkorpb lockd found_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlkorna lockd lockb lkor_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMlkornb lkor_x found_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
Xlock lockd lock rs rsr ck ckn ckd vssa vdda npx_dffr

* ---- quarter counter: cleared by RST_N, counts from its release (the phases run, unaligned, while the
* integrators are held in reset); the aligner loads q = 1 once, at the edge where it finds k = 1.
* q0' = !q0 or 1 on load; q1' = q1 ^ q0 or 0 on load. The XORs have the kit's xor2_1 topology (a NOR into an
* AOI, ten devices).
XMlkin lockb lock vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMlkip lockb lock vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMldpa loadb found vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMldpb loadb lockb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMldna loadb found ld_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMldnb ld_x lockb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq0npa q0d loadb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq0npb q0d q0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq0nna q0d loadb q0n_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq0nnb q0n_x q0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1x0 q1x_nr q1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1x1 q1x_nr q0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1x6 q1x_u q1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1x5 q1x_nr q0 q1x_u vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1x4 q1x_v q1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1x3 q1x_v q0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1x8 q1x q1x_nr q1x_v vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1x2 q1x q1x_nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1x7 q1x q0 q1x_w vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1x9 q1x_w q1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1apa q1db loadb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1apb q1db q1x vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1ana q1db loadb q1a_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1anb q1a_x q1x vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1ain q1d q1db vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq1aip q1d q1db vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq0 q0d q0 rs rsr ck ckn ckd vssa vdda npx_dffr
Xq1 q1d q1 rs rsr ck ckn ckd vssa vdda npx_dffr

* ---- quarter flags: xa in QA (q odd), xb in QB; xa through two inverters with the kit's buf_1 sizes, so that
* it falls as before (pae falls with it: C_S's sampling instant)
XMq0in xb q0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMq0ip xb q0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxa1n xa_n q0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMxa1p xa_n q0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.229 as=0.229 pd=2.16 ps=2.16
XMxa2n xa xa_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMxa2p xa xa_n vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.229 as=0.229 pd=2.16 ps=2.16

* ---- non-overlapping phases. pa = xa_d . !pb_d, pb = xb_d . !pa_d.
* Delays are RC sections (res_high_po into a MIM capacitor between two inverters): one section costs four
* transistors, where a chain of delay gates long enough for 3 ns at ff_cold costs a hundred and slows
* every whole-circuit transient.
* xa_d: xa delayed by about 1.5 ns (22 kohm x 100 fF), so that pa falls well after pae (pae = xa . pa falls
* with xa itself, at the CLK8 edge).
XMda1n xa_i xa vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMda1p xa_i xa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRda xa_i xa_r vssa sky130_fd_pr__res_high_po w=0.35 l=20
XCda xa_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMda2n xad xa_r vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMda2p xad xa_r vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdb1n xb_i xb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMdb1p xb_i xb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRdb xb_i xb_r vssa sky130_fd_pr__res_high_po w=0.35 l=20
XCdb xb_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMdb2n xbd xb_r vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMdb2p xbd xb_r vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pa, pb: inv_2's sizes as one two-finger device each way; pa_b, pb_b: one inverter each for the PMOS gates of
* every switch on pa / pb in both integrators (about 0.5 pF for pa_b), 1.2 x inv_2 (the integrators had one
* inv_2 each, integrator 2's load a sixth of integrator 1's)
XMnapa pan xad vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnapb pan pbnd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnana pan xad na_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMnanb na_x pbnd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMian pa pan vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMiap pa pan vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMiabn pa_b pa vssa vssa sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 nf=2 ad=0.339 as=0.339 pd=2.72 ps=2.72
XMiabp pa_b pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 nf=2 ad=0.522 as=0.522 pd=3.56 ps=3.56
XMnbpa pbn xbd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbpb pbn pand vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbna pbn xbd nb_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMnbnb nb_x pand vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMibn pb pbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMibp pb pbn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMibbn pb_b pb vssa vssa sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 nf=2 ad=0.339 as=0.339 pd=2.72 ps=2.72
XMibbp pb_b pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 nf=2 ad=0.522 as=0.522 pd=3.56 ps=3.56
* non-overlap: 60 kohm x 100 fF (tau 6 ns) from one phase's fall to the other's rise: >= 3 ns at ff_cold
XMpa1n pa_i pan vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpa1p pa_i pan vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpa pa_i pa_r vssa sky130_fd_pr__res_high_po w=0.35 l=55
XCpa pa_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMpa2n pand pa_r vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpa2p pand pa_r vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb1n pb_i pbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpb1p pb_i pbn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRpb pb_i pb_r vssa sky130_fd_pr__res_high_po w=0.35 l=55
XCpb pb_r vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMpb2n pbnd pb_r vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpb2p pbnd pb_r vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* early phases: fall with xa / xb at the CLK8 edge, rise with pa / pb (the kit's and2_1: a 0.42 um NAND and
* an inverter); pae_b (C_S's top plates, integrator 1 only) inv_2's sizes, pbe_b (C_CTR's and C_21's) 1.2 x
XMaepa paen xa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMaepb paen pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMaena paen xa ae_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMaenb ae_x pa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMaein pae paen vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMaeip pae paen vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaebn pae_b pae vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMaebp pae_b pae vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMbepa pben xb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbepb pben pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbena pben xb be_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbenb be_x pb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbein pbe pben vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMbeip pbe pben vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbebn pbe_b pbe vssa vssa sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 nf=2 ad=0.339 as=0.339 pd=2.72 ps=2.72
XMbebp pbe_b pbe vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 nf=2 ad=0.522 as=0.522 pd=3.56 ps=3.56

* ---- polarity P, three copies, each changing only while the phases it gates are low, and each from a
* flip-flop clocked by a CLK8 edge (a flip-flop clocked by an internal phase, as the first cut's was, lost a
* toggle now and then in ngspice: docs/notes/clkgen-polarity-glitch.md):
*   ppb = !q1           changes at even edges (QA to QB), while pb is low: gates pb (C_REF tracking, C_S and
*                       C_T transfer signs)
*   ppa = q1 ^ q0, registered, changes at odd edges (QB to QA), while pa is low: gates pa (C_REF and C_CTR
*                       transfer signs)
*   pr  = ppa taken at CLK8's falling edge, mid-QA: the OTA's choppers flip there, and the transfer re-settles
*                       in the 62 ns left (both choppers flip together, so no charge leaves the summing nodes)
* All three hold P_n for the quarters of cycle n that they serve. ppb, ppbn, ppan: inv_2's sizes.
XMppbn ppb q1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMppbp ppb q1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMppbnn ppbn ppb vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMppbnp ppbn ppb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMpax0 pax_nr q1d vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpax1 pax_nr q0d vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpax6 pax_u q1d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpax5 pax_nr q0d pax_u vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpax4 pax_v q1d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpax3 pax_v q0d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpax8 ppad pax_nr pax_v vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpax2 ppad pax_nr vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpax7 ppad q0d pax_w vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpax9 pax_w q1d vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
Xppa ppad ppa rs rsr ck ckn ckd vssa vdda npx_dffr
XMppann ppan ppa vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMppanp ppan ppa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
Xpr ppa pr rs rsr ckn ck cknd vssa vdda npx_dffr
XMprin prn pr vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMprip prn pr vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- gated phases: the kit's and2_1 / and3_1 as written (a 0.42 um NAND and a 0.65 / 1.0 um inverter), then
* the complement with the size of the inverter that integrator 1 or 2 used to make: inv_2 for tp_b, tn_b, xp_b,
* xn_b (0.35 to 0.4 pF of PMOS gates each), inv_1 for tpe_b, tne_b, g1_b..g4_b, gd_b, gdn_b.
* (Complements taken from the NANDs themselves, sized up to drive the PMOS gates, saved 32 more devices but
* moved the switches' closing edges by up to 1.4 ns and the readings by 0.0008 FS: docs/notes/sim-devices.md.)
XMtppa tp_nd pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtppb tp_nd ppb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpna tp_nd pb tp_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpnb tp_x ppb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpin tp tp_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtpip tp tp_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtpbn tp_b tp vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMtpbp tp_b tp vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMtpepa tpe_nd pbe vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpepb tpe_nd ppb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpena tpe_nd pbe tpe_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpenb tpe_x ppb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtpein tpe tpe_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtpeip tpe tpe_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtpebn tpe_b tpe vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtpebp tpe_b tpe vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnpa tn_nd pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnpb tn_nd ppbn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnna tn_nd pb tn_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnnb tn_x ppbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnin tn tn_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtnip tn tn_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnbn tn_b tn vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMtnbp tn_b tn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMtnepa tne_nd pbe vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnepb tne_nd ppbn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnena tne_nd pbe tne_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnenb tne_x ppbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtnein tne tne_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtneip tne tne_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnebn tne_b tne vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtnebp tne_b tne vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxppa xp_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxppb xp_nd ppa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxpna xp_nd pa xp_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxpnb xp_x ppa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxpin xp xp_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMxpip xp xp_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxpbn xp_b xp vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMxpbp xp_b xp vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMxnpa xn_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxnpb xn_nd ppan vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxnna xn_nd pa xn_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxnnb xn_x ppan vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxnin xn xn_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMxnip xn xn_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxnbn xn_b xn vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMxnbp xn_b xn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMg1pa g1_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg1pb g1_nd ppa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg1pc g1_nd d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg1na g1_nd pa g1_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg1nb g1_x ppa g1_y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg1nc g1_y d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg1in g1 g1_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg1ip g1 g1_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1bn g1_b g1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg1bp g1_b g1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2pa g2_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2pb g2_nd ppa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2pc g2_nd dn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2na g2_nd pa g2_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2nb g2_x ppa g2_y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2nc g2_y dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2in g2 g2_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg2ip g2 g2_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2bn g2_b g2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg2bp g2_b g2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3pa g3_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3pb g3_nd ppan vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3pc g3_nd dn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3na g3_nd pa g3_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3nb g3_x ppan g3_y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3nc g3_y dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3in g3 g3_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg3ip g3 g3_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3bn g3_b g3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg3bp g3_b g3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4pa g4_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4pb g4_nd ppan vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4pc g4_nd d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4na g4_nd pa g4_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4nb g4_x ppan g4_y vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4nc g4_y d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4in g4 g4_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg4ip g4 g4_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4bn g4_b g4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMg4bp g4_b g4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdpa gd_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdpb gd_nd d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdna gd_nd pa gd_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdnb gd_x d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdin gd gd_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMgdip gd gd_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdbn gd_b gd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMgdbp gd_b gd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdnpa gdn_nd pa vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdnpb gdn_nd dn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdnna gdn_nd pa gdn_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdnnb gdn_x dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgdnin gdn gdn_nd vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMgdnip gdn gdn_nd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdnbn gdn_b gdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMgdnbp gdn_b gdn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- strobes, reset, bitstream (D inverted)
* the aligner's comparator evaluates while CLK8 is low (from mid-quarter) until lock, then rests: its job is
* done, and a resting StrongARM draws nothing
* the loop comparator evaluates from the CLK8 falling edge in QB (mid-QB): integrator 2 has been still since
* QA ended, and the decision lands on an edge of the bench's clock, where the simulator takes fine steps (a
* StrongARM strobed from an internal phase regenerated inside one coarse time step, and ngspice let it
* resolve the wrong way: docs/notes/comparator-strobe-timestep.md). cmpclk: the kit's and2_2 sizes.
* rsti_b: one inverter for both integrators' reset switches (static after lock)
XMaclkpa aclk_x ck vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaclkpb aclk lock aclk_x vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaclkna aclk ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMaclknb aclk lock vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMcmppa cmpclk_b ckn vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcmppb cmpclk_b xb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcmpna cmpclk_b ckn cmp_x vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcmpnb cmp_x xb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcmpin cmpclk cmpclk_b vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMcmpip cmpclk cmpclk_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMrstin rsti lock vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.283 as=0.283 pd=2.46 ps=2.46
XMrstip rsti lock vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.16 ps=3.16
XMrstbn rsti_b rsti vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMrstbp rsti_b rsti vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbsn bs d vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMbsp bs d vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends npx_clkgen

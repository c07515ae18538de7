* npx_int1: first integrator of the modulator: chopped OTA, switches, C_S, C_REF (peak to peak), C_CTR, C_T.
*
* Per cycle n (architecture, "Measurement principle"), integrator 1 collects
*   q = -C_S G w Re(M_eff) I0 + C_CTR R_S I0 + t C_T w L1 I0 - D C_REF (v_R(k) - v_R(k-2)) P
* so that the bitstream mean is r = c - u + t tau, with
*   u = C_S G w Re(M_eff) / (2 C_REF R_S),  c = C_CTR / (2 C_REF),  tau = C_T w L1 / (2 C_REF R_S).
* Scaling (sensor model: w Re(M_eff) = 29.0 ohm with no target, 27.4 at 4 mm, 18.9 at 1 mm; R_S = 200 ohm;
* preamp G = 8): C_S G / C_REF = 2 u R_S / (w Re(M_eff)) = 24.1 for u(no target) = 1.75, so with C_S = 3.0 pF,
* C_REF = 3.0 x 8 / 24.1 = 1.0 pF. As built the charges per cycle (whole-circuit run at tt) give u(no target)
* = 1.53 and c = 1.50 for C_CTR = 3.1 pF: the preamp's gain in the circuit (7.45), its 9 deg of lag and the DAC
* charge of C_REF x 0.376 V take u down. C_CTR = 2.8 pF (c = 1.35) re-centres the readings: about -0.18 (no
* target), -0.09 (4 mm) and +0.34 (1 mm) at tt, inside +-0.6 for K from 0.85 to 1.22.
*   C_S   = 3.0 pF, C_REF = 1.0 pF: as above
*   C_CTR = 2.8 pF:  c = 1.35
*   C_T   = 22 fF units, 1+2+4+8 per side and a sign bit: tau = C_T w L1 / (2 C_REF R_S), w L1 = 32.6 ohm,
*           so one unit is 0.18% FS (LSB <= 0.2% FS) and 15 units 2.7% FS (range >= +-2.5% FS)
*   C_I1  = 4.0 pF:  the loop's largest state, 3.8 DAC steps (behavioural run of the loop), times one step
*           C_REF x 0.48 V / C_I1 at the +20% drive step, gives 0.46 V: inside the OTA's +-0.6 V
* Timing: C_REF pairs and C_CTR track v_R = DRV - PRIP in QB and open at the peak (pbe/tpe/tne fall at the CLK8
* edge, then pb/tp/tn): bottom-plate sampling. They transfer in QA. C_S and C_T track in QA and open at the zero
* crossing (pae, then pa); they transfer in QB. In a transfer the input plates are shorted together and the
* top plates go to the OTA's summing nodes, straight or crossed (the sign).
* Peak to peak DAC (R3): two pairs of C_REF per side. A0 and B0 both sample v_R when P = +1, A1 and B1 when
* P = -1; in each QA the pair sampled last (A) transfers with sign D.P and the pair sampled a cycle earlier (B)
* with sign -D.P: C_REF (v_R(k) - v_R(k-2)) P D, in which any DC of v_R cancels.
* Chopping (R9): the OTA sits between two choppers switched by P (pr/prn), which change only in the gap
* after QA; the integrating capacitors are outside them, so the OTA's offset charge alternates in sign each
* cycle and lands at f_s/2, a zero of sinc3.
* Reset: rsti shorts each C_I1 and ties the summing nodes to vcm until the phase aligner has locked.
*
* Pins: trim4 = sign, trim3..trim0 = magnitude (sign-magnitude code t = (1 - 2 trim4) x trim[3:0]).
.subckt npx_int1 vdda vssa prep pren drv prip vcmc trim4 trim3 trim2 trim1 trim0
+ pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4 rsti o1p o1n vcm ib
+ pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b rsti_b

* ---- the control lines come in pairs from npx_clkgen (X and its complement X_b, one driver each, shared with
* integrator 2): no inverters here (docs/notes/sim-devices.md). P, its complement and the static trim
* selections come in pairs too.

* ---- OTA and its choppers
Xota vdda vssa ip in op on vcm ib pa pb npx_ota
* Choppers w = 6 (1.9 kohm worst, ss_cold). At w = 24 (lower R_on: less OTA input noise at ss_hot, faster
* transfers in the ota bench) the whole circuit read 0 at 1 mm (an idle pattern, 1001 1001...): the
* modulator lost its input (docs/notes/ota-chopper-width.md).
Xci1 vdda vssa vgp ip pr prn npx_sw w=6        $ input chopper, straight
Xci2 vdda vssa vgn in pr prn npx_sw w=6
Xci3 vdda vssa vgp in prn pr npx_sw w=6       $ input chopper, crossed
Xci4 vdda vssa vgn ip prn pr npx_sw w=6
Xco1 vdda vssa op o1p pr prn npx_sw w=6        $ output chopper, straight
Xco2 vdda vssa on o1n pr prn npx_sw w=6
Xco3 vdda vssa op o1n prn pr npx_sw w=6       $ output chopper, crossed
Xco4 vdda vssa on o1p prn pr npx_sw w=6

* ---- integrating capacitors (outside the choppers) and their reset
XCIp vgp o1n sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57    $ C_I1 = 4.0 pF (2 fF/um2, edge +0.15 um)
XCIn vgn o1p sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
Xrs1 vdda vssa vgp o1n rsti rsti_b npx_sw w=1
Xrs2 vdda vssa vgn o1p rsti rsti_b npx_sw w=1

* ---- C_S: samples the preamp output in QA, transfers in QB with sign P_n (= prn during QB)
XCSp sp vgsp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58    $ C_S = 3.0 pF; top plate (first pin) to the summing side
XCSn sn vgsn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
* C_S's track path (Xs1 and Xs3 in series): w = 12, R_on x 3 pF about 6 ns at ss_cold (17 ns at w = 4). At w = 4
* the held fraction of the preamp output rose by 0.38% from 1.0x to 1.2x drive (R_on falls as the level leaves
* mid-rail) and moved the reading by about 0.005 FS; at w = 12 by 0.06% (docs/notes/switch-level-lag.md).
Xs1 vdda vssa prep sp pa pa_b npx_sw w=12       $ 3 pF tracked through 0.15 kohm (tt) to 1 kohm (ss_cold) per switch
Xs2 vdda vssa pren sn pa pa_b npx_sw w=12
Xs3 vdda vssa vgsp vcm pae pae_b npx_sw w=12     $ top plate to vcm, in series with Xs1 while tracking; opens first (bottom-plate sampling)
Xs4 vdda vssa vgsn vcm pae pae_b npx_sw w=12
Xs5 vdda vssa sp sn pb pb_b npx_sw w=12         $ transfer: input plates shorted. The transfer switches are as wide as the
*  track switches: at w = 4 their R_on x C_S (about 10 ns at ss_cold) held the transfer's 0.05% settling to 82 ns
*  (benches/ota.sp, settle_ns); C_CTR's and C_REF's transfer switches follow (12, 4.5)
Xs6 vdda vssa vgsp vgp tn tn_b npx_sw w=12       $ transfer straight (P_n = +1)
Xs7 vdda vssa vgsn vgn tn tn_b npx_sw w=12
Xs8 vdda vssa vgsp vgn tp tp_b npx_sw w=12       $ transfer crossed (P_n = -1)
Xs9 vdda vssa vgsn vgp tp tp_b npx_sw w=12

* ---- C_CTR: samples v_R in QB, transfers in QA with sign P_n
XCCp cp vgcp sky130_fd_pr__cap_mim_m3_1 w=37.20 l=37.20    $ C_CTR = 2.8 pF: c = 1.35 as transferred (see the header)
XCCn cn vgcn sky130_fd_pr__cap_mim_m3_1 w=37.20 l=37.20
Xc1 vdda vssa drv cp pb pb_b npx_sw w=12       $ 2.8 pF: w as C_S's (12), so C_CTR tracks v_R with C_S's R_on C lag
Xc2 vdda vssa prip cn pb pb_b npx_sw w=12
Xc3 vdda vssa vgcp vcm pbe pbe_b npx_sw w=12
Xc4 vdda vssa vgcn vcm pbe pbe_b npx_sw w=12
Xc5 vdda vssa cp cn pa pa_b npx_sw w=12
Xc6 vdda vssa vgcp vgp xp xp_b npx_sw w=12
Xc7 vdda vssa vgcn vgn xp xp_b npx_sw w=12
Xc8 vdda vssa vgcp vgn xn xn_b npx_sw w=12
Xc9 vdda vssa vgcn vgp xn xn_b npx_sw w=12

* ---- C_REF, peak to peak: A0/B0 track when P = +1 (tp), A1/B1 when P = -1 (tn)
* A0: new sample when P = +1, sign +D: straight on g1 (pa.P.D), crossed on g2 (pa.P.!D)
XA0p a0p vga0p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ C_REF = 1.0 pF
XA0n a0n vga0n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xa01 vdda vssa drv a0p tp tp_b npx_sw w=4.5      $ 1 pF units: w = C_S's 12 scaled by C (4.5), so about the same R_on C (lag) as C_S
Xa02 vdda vssa prip a0n tp tp_b npx_sw w=4.5
Xa03 vdda vssa vga0p vcm tpe tpe_b npx_sw w=4.5
Xa04 vdda vssa vga0n vcm tpe tpe_b npx_sw w=4.5
Xa05 vdda vssa a0p a0n xp xp_b npx_sw w=4.5
Xa06 vdda vssa vga0p vgp g1 g1_b npx_sw w=4.5
Xa07 vdda vssa vga0n vgn g1 g1_b npx_sw w=4.5
Xa08 vdda vssa vga0p vgn g2 g2_b npx_sw w=4.5
Xa09 vdda vssa vga0n vgp g2 g2_b npx_sw w=4.5
* B1: sampled when P = -1, used a cycle later when P = +1 with sign -D: straight on g2, crossed on g1
XB1p b1p vgb1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XB1n b1n vgb1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xb11 vdda vssa drv b1p tn tn_b npx_sw w=4.5
Xb12 vdda vssa prip b1n tn tn_b npx_sw w=4.5
Xb13 vdda vssa vgb1p vcm tne tne_b npx_sw w=4.5
Xb14 vdda vssa vgb1n vcm tne tne_b npx_sw w=4.5
Xb15 vdda vssa b1p b1n xp xp_b npx_sw w=4.5
Xb16 vdda vssa vgb1p vgp g2 g2_b npx_sw w=4.5
Xb17 vdda vssa vgb1n vgn g2 g2_b npx_sw w=4.5
Xb18 vdda vssa vgb1p vgn g1 g1_b npx_sw w=4.5
Xb19 vdda vssa vgb1n vgp g1 g1_b npx_sw w=4.5
* A1: new sample when P = -1, sign -D: straight on g3 (pa.!P.!D), crossed on g4 (pa.!P.D)
XA1p a1p vga1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XA1n a1n vga1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xa11 vdda vssa drv a1p tn tn_b npx_sw w=4.5
Xa12 vdda vssa prip a1n tn tn_b npx_sw w=4.5
Xa13 vdda vssa vga1p vcm tne tne_b npx_sw w=4.5
Xa14 vdda vssa vga1n vcm tne tne_b npx_sw w=4.5
Xa15 vdda vssa a1p a1n xn xn_b npx_sw w=4.5
Xa16 vdda vssa vga1p vgp g3 g3_b npx_sw w=4.5
Xa17 vdda vssa vga1n vgn g3 g3_b npx_sw w=4.5
Xa18 vdda vssa vga1p vgn g4 g4_b npx_sw w=4.5
Xa19 vdda vssa vga1n vgp g4 g4_b npx_sw w=4.5
* B0: sampled when P = +1, used a cycle later when P = -1 with sign +D: straight on g4, crossed on g3
XB0p b0p vgb0p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XB0n b0n vgb0n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xb01 vdda vssa drv b0p tp tp_b npx_sw w=4.5
Xb02 vdda vssa prip b0n tp tp_b npx_sw w=4.5
Xb03 vdda vssa vgb0p vcm tpe tpe_b npx_sw w=4.5
Xb04 vdda vssa vgb0n vcm tpe tpe_b npx_sw w=4.5
Xb05 vdda vssa b0p b0n xn xn_b npx_sw w=4.5
Xb06 vdda vssa vgb0p vgp g4 g4_b npx_sw w=4.5
Xb07 vdda vssa vgb0n vgn g4 g4_b npx_sw w=4.5
Xb08 vdda vssa vgb0p vgn g3 g3_b npx_sw w=4.5
Xb09 vdda vssa vgb0n vgp g3 g3_b npx_sw w=4.5

* ---- C_T, the feedthrough trim: samples PRIP - VCMC with C_S's timing and sign (R4). Bit k's pair is
* (22 fF x 2^k) per side; its input plates see (prip, vcmc) for a positive code, (vcmc, prip) for a negative
* one, and (vcmc, vcmc) when the bit is 0. The selection is static (pins): for each bit and sign one NAND gives
* the selection's complement and one inverter the selection (tkp = trimk.!trim4, tkn = trimk.trim4), with the
* kit's inv_1 sizes: the pins never move in a run and each line drives two 0.5 um switches.
XMtsnn tsgn_b trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMtsnp tsgn_b trim4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0ppa t0pb trim0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0ppb t0pb tsgn_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0pna t0pb trim0 t0p_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt0pnb t0p_x tsgn_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt0pin t0p t0pb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt0pip t0p t0pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0npa t0nb trim0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0npb t0nb trim4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0nna t0nb trim0 t0n_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt0nnb t0n_x trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt0nin t0n t0nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt0nip t0n t0nb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1ppa t1pb trim1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1ppb t1pb tsgn_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1pna t1pb trim1 t1p_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt1pnb t1p_x tsgn_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt1pin t1p t1pb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt1pip t1p t1pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1npa t1nb trim1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1npb t1nb trim4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1nna t1nb trim1 t1n_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt1nnb t1n_x trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt1nin t1n t1nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt1nip t1n t1nb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2ppa t2pb trim2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2ppb t2pb tsgn_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2pna t2pb trim2 t2p_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt2pnb t2p_x tsgn_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt2pin t2p t2pb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt2pip t2p t2pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2npa t2nb trim2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2npb t2nb trim4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2nna t2nb trim2 t2n_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt2nnb t2n_x trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt2nin t2n t2nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt2nip t2n t2nb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3ppa t3pb trim3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3ppb t3pb tsgn_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3pna t3pb trim3 t3p_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt3pnb t3p_x tsgn_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt3pin t3p t3pb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt3pip t3p t3pb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3npa t3nb trim3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3npb t3nb trim4 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3nna t3nb trim3 t3n_x vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt3nnb t3n_x trim4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt3nin t3n t3nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMt3nip t3n t3nb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtm0a vdda vssa prip m0p t0p t0pb npx_sw w=0.5
Xtm0b vdda vssa vcmc m0p t0pb t0p npx_sw w=0.5
Xtm0c vdda vssa prip m0n t0n t0nb npx_sw w=0.5
Xtm0d vdda vssa vcmc m0n t0nb t0n npx_sw w=0.5
Xtm1a vdda vssa prip m1p t1p t1pb npx_sw w=0.5
Xtm1b vdda vssa vcmc m1p t1pb t1p npx_sw w=0.5
Xtm1c vdda vssa prip m1n t1n t1nb npx_sw w=0.5
Xtm1d vdda vssa vcmc m1n t1nb t1n npx_sw w=0.5
Xtm2a vdda vssa prip m2p t2p t2pb npx_sw w=0.5
Xtm2b vdda vssa vcmc m2p t2pb t2p npx_sw w=0.5
Xtm2c vdda vssa prip m2n t2n t2nb npx_sw w=0.5
Xtm2d vdda vssa vcmc m2n t2nb t2n npx_sw w=0.5
Xtm3a vdda vssa prip m3p t3p t3pb npx_sw w=0.5
Xtm3b vdda vssa vcmc m3p t3pb t3p npx_sw w=0.5
Xtm3c vdda vssa prip m3n t3n t3nb npx_sw w=0.5
Xtm3d vdda vssa vcmc m3n t3nb t3n npx_sw w=0.5
XT0p k0p vgtp sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17     $ 1 unit, 22 fF
XT0n k0n vgtn sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
XT1p k1p vgtp sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54     $ 2 units, 44 fF
XT1n k1n vgtn sky130_fd_pr__cap_mim_m3_1 w=4.54 l=4.54
XT2p k2p vgtp sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48     $ 4 units, 88 fF
XT2n k2n vgtn sky130_fd_pr__cap_mim_m3_1 w=6.48 l=6.48
XT3p k3p vgtp sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23     $ 8 units, 176 fF
XT3n k3n vgtn sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23
Xk0a vdda vssa m0p k0p pa pa_b npx_sw w=0.5
Xk0b vdda vssa m0n k0n pa pa_b npx_sw w=0.5
Xk0c vdda vssa k0p k0n pb pb_b npx_sw w=0.5
Xk1a vdda vssa m1p k1p pa pa_b npx_sw w=0.5
Xk1b vdda vssa m1n k1n pa pa_b npx_sw w=0.5
Xk1c vdda vssa k1p k1n pb pb_b npx_sw w=0.5
Xk2a vdda vssa m2p k2p pa pa_b npx_sw w=0.5
Xk2b vdda vssa m2n k2n pa pa_b npx_sw w=0.5
Xk2c vdda vssa k2p k2n pb pb_b npx_sw w=0.5
Xk3a vdda vssa m3p k3p pa pa_b npx_sw w=0.5
Xk3b vdda vssa m3n k3n pa pa_b npx_sw w=0.5
Xk3c vdda vssa k3p k3n pb pb_b npx_sw w=0.5
Xkt1 vdda vssa vgtp vcm pae pae_b npx_sw w=1
Xkt2 vdda vssa vgtn vcm pae pae_b npx_sw w=1
Xkt3 vdda vssa vgtp vgp tn tn_b npx_sw w=1
Xkt4 vdda vssa vgtn vgn tn tn_b npx_sw w=1
Xkt5 vdda vssa vgtp vgn tp tp_b npx_sw w=1
Xkt6 vdda vssa vgtn vgp tp tp_b npx_sw w=1
* ---- the reset's input common mode: with C_I1 shorted (Xrs1) the OTA is a unity-gain follower, and a follower
* whose outputs start near 0 V (a supply ramp with no operating point) holds its own NMOS pair off: at ss_cold
* no current flows, the CMFB sits at 0 V and the outputs stay near 0.26 V through the reset, and the readings
* after the release were off (docs/notes/startup-whole.md). While rsti is high the summing nodes are also tied
* to vcm, which sets the follower's input common mode whatever state the supply ramp left; in the running
* follower they carry only its offset's current. w = 0.5, the smallest switch of the integrators.
Xrs3 vdda vssa vgp vcm rsti rsti_b npx_sw w=0.5
Xrs4 vdda vssa vgn vcm rsti rsti_b npx_sw w=0.5
.ends npx_int1

* npx_int2: second integrator of the modulator.
*
* The loop (states in DAC steps of integrator 1, A = integrator 1, B = integrator 2):
*   A[n] = A[n-1] + c - u - D[n-1],   B[n] = B[n-1] + b (A[n-1] - 2 D[n-1]),   D[n] = sign(B[n])
* gives NTF = (1 - z^-1)^2 for any b (the quantizer's gain adapts), so integrator 2's own DAC must weigh twice
* one DAC step of integrator 1 as seen through its input capacitor: C_22 V_ref2 = 2 C_21 V_step, with
* V_step = C_REF x 0.4 V / C_I1 = 0.1 V differential at 1 mA. Its reference is the supply (it sets the loop's
* scaling, not the reading: a +-10% supply or +-20% drive change moves only the NTF's zeros slightly).
*   C_21 = 1.0 pF, C_I2 = 2.0 pF: b = 0.5
*   C_22 = 0.11 pF: swings +-vdd/2 per side (1.8 V differential at tt): 0.11 x 1.8 = 2 x 1.0 x 0.1
* Timing: C_21 tracks integrator 1's output in QB and opens at the peak (after integrator 1's QB transfer has
* settled); C_21 and C_22 transfer in QA, with D of the last decision (gd = pa.D, gdn = pa.!D). The comparator
* strobes in QB, when nothing is transferred into integrator 2.
.subckt npx_int2 vdda vssa o1p o1n pa pb pbe gd gdn rsti o2p o2n vcm ib
+ pa_b pb_b pbe_b gd_b gdn_b rsti_b

* ---- the control lines come in pairs from npx_clkgen (X and its complement X_b, shared with integrator 1): no
* inverters here (docs/notes/sim-devices.md)
Xota vdda vssa vgp vgn o2p o2n vcm ib pa pb npx_ota
XCIp vgp o2n sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47    $ C_I2 = 2.0 pF
XCIn vgn o2p sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* Output load: with the OTA's Rz (2.6 kohm, above 1/gm5) the loop gain levels out above the Miller zero at about
* gm1 (Rz - 1/gm5) beta, above 1 in this integrator (beta about 0.6), so the crossover is set by the output's
* load; with only C_I2 against C_21 + C_22 and the comparator (about 0.8 pF) it sat at 258 MHz, among the
* parasitic poles: PM 41 deg at ss_cold (benches/ota.sp, int2_pm_deg). 1.5 pF MIM on each output brings the
* load near integrator 1's and the crossover down.
XCLp o2p vssa sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2      $ 1.5 pF
XCLn o2n vssa sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
Xr1 vdda vssa vgp o2n rsti rsti_b npx_sw w=1
Xr2 vdda vssa vgn o2p rsti rsti_b npx_sw w=1
* C_21 samples integrator 1
X21p s21p vs21p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ C_21 = 1.0 pF
X21n s21n vs21n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Xs1 vdda vssa o1p s21p pb pb_b npx_sw w=2        $ 1 pF from integrator 1's output near vdd/2: w = 2 settles it in a quarter at ss_cold (5.7 kohm x 1 pF)
Xs2 vdda vssa o1n s21n pb pb_b npx_sw w=2
Xs3 vdda vssa vs21p vcm pbe pbe_b npx_sw w=2
Xs4 vdda vssa vs21n vcm pbe pbe_b npx_sw w=2
Xs5 vdda vssa s21p s21n pa pa_b npx_sw w=2
Xs6 vdda vssa vs21p vgp pa pa_b npx_sw w=2
Xs7 vdda vssa vs21n vgn pa pa_b npx_sw w=2
* C_22, the DAC: input plates at vcm while tracking, at vdda / vssa by D in the transfer
X22p s22p vs22p sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27    $ C_22 = 0.11 pF
X22n s22n vs22n sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27
Xd1 vdda vssa vcm s22p pb pb_b npx_sw w=0.5
Xd2 vdda vssa vcm s22n pb pb_b npx_sw w=0.5
Xd3 vdda vssa vs22p vcm pbe pbe_b npx_sw w=0.5
Xd4 vdda vssa vs22n vcm pbe pbe_b npx_sw w=0.5
Xd5 vdda vssa vdda s22p gd gd_b npx_sw w=0.5
Xd6 vdda vssa vssa s22n gd gd_b npx_sw w=0.5
Xd7 vdda vssa vssa s22p gdn gdn_b npx_sw w=0.5
Xd8 vdda vssa vdda s22n gdn gdn_b npx_sw w=0.5
Xd9 vdda vssa vs22p vgp pa pa_b npx_sw w=0.5
Xd10 vdda vssa vs22n vgn pa pa_b npx_sw w=0.5
* ---- the reset's input common mode, as in npx_int1 (Xrs3/Xrs4): with C_I2 shorted the OTA is a follower that a
* supply ramp can leave with no current at ss_cold; tying the summing nodes to vcm while rsti is high sets its
* input common mode (docs/notes/startup-whole.md). w = 0.5, the smallest switch of the integrators.
Xr3 vdda vssa vgp vcm rsti rsti_b npx_sw w=0.5
Xr4 vdda vssa vgn vcm rsti rsti_b npx_sw w=0.5
.ends npx_int2

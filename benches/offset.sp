Nowprox integrator 1 offset after chopping (review R9)
* Integrator 1 with the phase logic and every input at zero: DRV, PRIP and VCMC tied, the preamp outputs at
* VCMC. The loop decision d alternates each cycle, so the DAC charges cancel over two cycles and any drift of
* integrator 1's output is its own error charge: the OTA's offset after the choppers, and the switches'
* injection. offset_pct_fs is that charge per cycle, C_I1 dV / N, against one full-scale DAC charge,
* C_REF x 2 R_S I0 = 1.0 pF x 0.4 V (benches/offset_post.py). ota_vos_uv is the OTA's own input offset (its
* summing nodes in reset at the operating point) and unchopped_pct_fs what it would cost without the choppers,
* sum(C) V_os / (C_REF v_R,pp) with sum(C) = 8.4 pF. Run it with fixed-seed mismatch samples.
Vdd vdda 0 {vdd}
Vcm vcmc 0 {vdd/2}
Rdp drv vcmc 1
Rpp prip vcmc 1
Rpr prep vcmc 1
Rpn pren vcmc 1
Iib vdda ib 5u
* CLK8 with every corner listed (benches/clk8.inc: a PULSE's corners are now and then missed)
.include clk8.inc
Rclk clks clk8 50
Vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
* the aligner's latch as it reads a current sin(wt): high from k = 0.5 to k = 2.5 of each 500 ns
Vsgn sgn 0 pulse(0 {vdd} 62.5n 1n 1n 249n 500n)
* d alternates each cycle, changing mid-QB (where the loop comparator decides)
Vd d 0 pulse(0 {vdd} 190n 1n 1n 249n 500n)
Vdn dn 0 pulse({vdd} 0 190n 1n 1n 249n 500n)
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xcg vdda 0 clk8 rst_n sgn d dn pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4 gd gdn cmpclk aclk rsti bs
+ pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b gd_b gdn_b rsti_b npx_clkgen
Xi1 vdda 0 prep pren drv prip vcmc t4 t3 t2 t1 t0 pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4 rsti
+ o1p o1n vcmc ib pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b rsti_b npx_int1
.option klu xmu=0.4
* xmu = 0.4 damps the trapezoidal rule's ringing on the flops' nodes (benches/frontend.inc)
.save v(o1p) v(o1n) v(pa) v(xi1.ip) v(xi1.in) v(rsti)
.control
tran 5n 10u
let vd = v(xi1.ip) - v(xi1.in)
meas tran vos find vd at=0
let ota_vos_uv = abs(vos)*1e6
echo "ota_vos_uv = $&ota_vos_uv"
let unchopped_pct_fs = 100*8.4*abs(vos)/(1.0*0.4)
echo "unchopped_pct_fs = $&unchopped_pct_fs"
wrdata offset.txt v(o1p)-v(o1n) v(pa) v(rsti)
.endc
.end

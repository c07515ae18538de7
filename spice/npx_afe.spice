* npx_afe: the Nowprox front end, the level above the blocks (architecture, "Block diagram").
* .included by the decks; not a signoff cell. Pins: the carrier and CLK8 from the bench, RST_N, the static
* trim code, the pick-up coil (pup, pun), the primary coil (prip; its far end is vcmc, which also takes the
* board's 10 nF) and the bitstream bs. drv (the driver's output, ahead of the on-chip R_S) is a test pin: the
* benches leave it open but for the review's DC-injection run (R3).
* VCMC is also the common mode of the preamp and the integrators (npx_bias).
.subckt npx_afe vdda vssa car clk8 rst_n trim4 trim3 trim2 trim1 trim0 pup pun prip vcmc bs drv
Xbias vdda vssa ib_drv ib_pre ib_ota1 ib_ota2 vcmc npx_bias
Xdrv vdda vssa car ib_drv drv prip vcmc npx_driver
Xpre vdda vssa pup pun prep pren vcmc ib_pre pa pb rsti npx_preamp
Xcg vdda vssa clk8 rst_n sgn d dn pa pae pb pbe pr prn tp tpe tn tne xp xn g1 g2 g3 g4 gd gdn cmpclk aclk
+ rsti bs pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b gd_b gdn_b rsti_b
+ npx_clkgen
Xi1 vdda vssa prep pren drv prip vcmc trim4 trim3 trim2 trim1 trim0 pa pae pb pbe pr prn tp tpe tn tne
+ xp xn g1 g2 g3 g4 rsti o1p o1n vcmc ib_ota1
+ pa_b pae_b pb_b pbe_b tp_b tpe_b tn_b tne_b xp_b xn_b g1_b g2_b g3_b g4_b rsti_b npx_int1
Xi2 vdda vssa o1p o1n pa pb pbe gd gdn rsti o2p o2n vcmc ib_ota2 pa_b pb_b pbe_b gd_b gdn_b rsti_b npx_int2
* loop quantizer: strobed in QB. Both integrators invert, so D = +1 (d high) when integrator 2's output is
* negative: then D's charge into integrator 1 pushes its output down, against the input's push.
Xq vdda vssa o2n o2p cmpclk d dn npx_comparator
* phase aligner's comparator (R11): sign of v_R = DRV - PRIP at mid-quarter
Xal vdda vssa drv prip aclk sgn sgnb npx_comparator
.ends npx_afe

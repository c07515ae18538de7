* The Nowprox front end on its board, shared by the whole-circuit benches (.included by each deck).
* npx_afe with every block as transistors, the sensor model (sensor/npx_sensor.spice), the board's 10 nF on
* VCMC, the carrier and CLK8 through 50 ohm, RST_N and the static trim pins.
* - The carrier is -sin: the driver inverts, so the coil current is +sin and rises through zero at t = 0 (plus
*   the driver's delay); CLK8's rising edges start at k x 125 ns + 1 ns (the driver's delay at tt).
* - The operating point is solved with RST_N low (every flip-flop cleared) and the transient starts from it;
*   RST_N rises at trel, the phase aligner locks within two carrier periods and clears the integrators' reset.
* - Parameters: pos (plate at 1, 2, 4 mm; 0 = no target), drive (carrier scale), cft (feedthrough, F),
*   rps (plate resistance scale), code (signed trim code, on the pins in sign-magnitude), idc (DC current
*   injected into DRV, review R3).
.include ../spice/npx_afe.spice
.include ../sensor/npx_sensor.spice
.param pos=4 drive=1.0 car_amp=0.1 trel=0.3u cft=9.502p rps=1 code=0 idc=0
.param tb0={floor(abs(code))-2*floor(abs(code)/2)} tb1={floor(abs(code)/2)-2*floor(abs(code)/4)}
.param tb2={floor(abs(code)/4)-2*floor(abs(code)/8)} tb3={floor(abs(code)/8)-2*floor(abs(code)/16)}
.option klu
Vdd vdda 0 {vdd}
Vcar cars 0 sin({vdd/2} {-car_amp*drive} 2meg)
Rcar cars car 50
* CLK8: 1 ns edges, each drawn as 20 straight pieces, so that every edge carries 20 breakpoints: the flops and
* latches that the edge moves then resolve in steps of 50 ps (docs/notes/clkgen-hold-margin.md); tclk = 1 ns
Vclk clks 0 PWL(0.00n 0 1.00n 0 1.05n {0.05*vdd} 1.10n {0.10*vdd} 1.15n {0.15*vdd} 1.20n {0.20*vdd} 1.25n {0.25*vdd} 1.30n {0.30*vdd} 1.35n {0.35*vdd} 1.40n {0.40*vdd} 1.45n {0.45*vdd} 1.50n {0.50*vdd} 1.55n {0.55*vdd} 1.60n {0.60*vdd} 1.65n {0.65*vdd} 1.70n {0.70*vdd} 1.75n {0.75*vdd} 1.80n {0.80*vdd} 1.85n {0.85*vdd} 1.90n {0.90*vdd} 1.95n {0.95*vdd} 2.00n {vdd} 63.50n {vdd} 63.55n {0.95*vdd} 63.60n {0.90*vdd} 63.65n {0.85*vdd} 63.70n {0.80*vdd} 63.75n {0.75*vdd} 63.80n {0.70*vdd} 63.85n {0.65*vdd} 63.90n {0.60*vdd} 63.95n {0.55*vdd} 64.00n {0.50*vdd} 64.05n {0.45*vdd} 64.10n {0.40*vdd} 64.15n {0.35*vdd} 64.20n {0.30*vdd} 64.25n {0.25*vdd} 64.30n {0.20*vdd} 64.35n {0.15*vdd} 64.40n {0.10*vdd} 64.45n {0.05*vdd} 64.50n 0 125.00n 0) r=0
Rclk clks clk8 50
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
Vt4 t4 0 {code<0 ? vdd : 0}
Vt3 t3 0 {tb3*vdd}
Vt2 t2 0 {tb2*vdd}
Vt1 t1 0 {tb1*vdd}
Vt0 t0 0 {tb0*vdd}
Xdut vdda 0 car clk8 rst_n t4 t3 t2 t1 t0 pup pun prip vcmc bs drv npx_afe
Xs prip vcmc pup pun npx_sensor pos={pos} cft={cft} rp_scale={rps}
Cext vcmc 0 10n
Idc 0 drv {idc}

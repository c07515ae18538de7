Sampling path of C_S: the tracked fraction of the preamp output at 1.0x and 1.2x drive (review C8)
* npx_preamp with npx_bias is the source, with its own output impedance; a 2 MHz pick-up emf in series with the
* coil (L2, R2 of sensor/npx_sensor.spice) peaks at each C_S opening, as the pick-up's reactive part does at the
* current's zero crossings. C_S (3.0 pF MIM, as npx_int1's) tracks through npx_int1's input and top-plate switches
* (w = 12) in QA and opens at the peak (pae falls 1.5 ns before pa); the held charge / C_S is read 2 ns after pa
* opens, before the bottom plates are shorted, at four openings of alternating sign.
* Figures: held_pct_10, held_pct_12 (held / (8 x emf) at 1.0x and 1.2x; 8 = the preamp's nominal gain) and
* held_change_pct (their relative difference: what moves r = c - u with the drive). The emf at 1.0x is
* w Re(M_eff) I0 at 4 mm, 27.4 ohm x 0.83 mA (the driver's current at ss_cold).
.param ws=12 amp=22.7m
Vdd vdda 0 {vdd}
Xb vdda 0 ibd ibp io1 io2 vcm npx_bias
Xd1 ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2 io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd3 io2 io2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cv vcm 0 10n
* emf = amp sin(w t): peaks at t = 125 ns + k 250 ns, with alternating sign
Vs cs pun dc 0 sin(0 {amp} 2meg)
Lc pup cl 2.59u
Rc cl cs 2.4
* the preamp's SC CMFB is preset while rsti is high (as the integrators' reset holds it in the circuit until the
* phase aligner locks); rsti falls at 1 us, and the held charges are read from 2.6 us on
Vrsti rsti 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xp vdda 0 pup pun prep pren vcm ibp pa pb rsti npx_preamp
* phases: pa (track) high from 5 to 125 ns of each 250 ns; pae falls 1.5 ns earlier; pb high in the other half
Vpa pa 0 pulse(0 {vdd} 5n 0.2n 0.2n 119.6n 250n)
Vpae pae 0 pulse(0 {vdd} 5n 0.2n 0.2n 118.1n 250n)
Vpb pb 0 pulse(0 {vdd} 130n 0.2n 0.2n 119.6n 250n)
Vpab pa_b 0 pulse({vdd} 0 5n 0.2n 0.2n 119.6n 250n)
Vpaeb pae_b 0 pulse({vdd} 0 5n 0.2n 0.2n 118.1n 250n)
Vpbb pb_b 0 pulse({vdd} 0 130n 0.2n 0.2n 119.6n 250n)
XCSp sp vgsp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
XCSn sn vgsn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
Xs1 vdda 0 prep sp pa pa_b npx_sw w={ws}
Xs2 vdda 0 pren sn pa pa_b npx_sw w={ws}
Xs3 vdda 0 vgsp vcm pae pae_b npx_sw w={ws}
Xs4 vdda 0 vgsn vcm pae pae_b npx_sw w={ws}
Xs5 vdda 0 sp sn pb pb_b npx_sw w=4
* the transfer in QB: top plates to a settled virtual ground at vcm through 1 kohm
Rvg1 vgsp vgx 1k
Rvg2 vgsn vgy 1k
Sv1 vgx vcm pb 0 swm
Sv2 vgy vcm pb 0 swm
.model swm sw vt={vdd/2} vh=0.01 ron=1 roff=1e12
.control
set num_threads=1
save v(sp) v(sn) v(vgsp) v(vgsn) v(cs) v(pun)
alterparam amp=22.7m
  reset
  tran 0.1n 3.4u 2.2u 0.1n
  let vc = v(sp)-v(vgsp)-v(sn)+v(vgsn)
  let ve = v(cs)-v(pun)
  meas tran h1 find vc at=2.627u
  meas tran h2 find vc at=2.877u
  meas tran h3 find vc at=3.127u
  meas tran h4 find vc at=3.377u
  meas tran e1 find ve at=2.625u
  let held = 100*(abs(h1)+abs(h2)+abs(h3)+abs(h4))/(4*abs(e1)*8)
echo "held_pct_10 = $&held"
set h10 = "$&held"
alterparam amp=27.24m
  reset
  tran 0.1n 3.4u 2.2u 0.1n
  let vc = v(sp)-v(vgsp)-v(sn)+v(vgsn)
  let ve = v(cs)-v(pun)
  meas tran h1 find vc at=2.627u
  meas tran h2 find vc at=2.877u
  meas tran h3 find vc at=3.127u
  meas tran h4 find vc at=3.377u
  meas tran e1 find ve at=2.625u
  let held = 100*(abs(h1)+abs(h2)+abs(h3)+abs(h4))/(4*abs(e1)*8)
echo "held_pct_12 = $&held"
let held_change_pct = 100*abs(held/$h10 - 1)
echo "held_change_pct = $&held_change_pct"
.endc
.end

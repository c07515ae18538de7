npx_comparator: decision time for +-1 mV at three input common modes, static current, kickback
* Clock 25 MHz (20 ns evaluate, 20 ns reset, 1 ns edges); decision k at the clock's k-th rise (k from 0),
* t_k = 20 ns + 40 ns k. Inputs change in the middle of each reset, 14 ns before the decision, and reach
* the pins through 10 kohm each (the kickback bench's source impedance, kept for every decision).
*   k = 0: -10 mV at 0.9 V (sets the SR latch)   k = 1, 2: +1 mV, -1 mV at 0.9 V
*   k = 3, 4: +1 mV, -1 mV at 0.6 V              k = 5, 6: +1 mV, -1 mV at 1.2 V
*   k = 7, 8: +0.6 V, -0.6 V at 0.9 V (the quantizer's full swing; the aligner's 0.25 V lies inside)
* Figures: t_decide_ns = the slowest of the six 1 mV decisions, clock at VDD/2 to outp at VDD/2;
* correct = 1 if every decision (k = 1..8) reads right both at the end of evaluation and at the end of the
* following reset (the SR latch's hold); iq_ua = the larger |mean supply current| over the last 9 ns of
* evaluation and of reset after decision 8; kick_mv = largest |V(pin) - V(source)| on either input from
* 10 ns after each input change to the next (k = 1..8); kick_diff_mv the same for the difference;
* kick_1pf_mv = largest |V(pin) - V(source)| of the second comparator, whose pins carry 1 pF each,
* after its first 100 ns.

Vdda vdda 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 20n 1n 1n 19n 40n)
Vsp sp 0 PWL(0 0.895 45n 0.895 46n 0.9005 85n 0.9005 86n 0.8995 125n 0.8995 126n 0.6005 165n 0.6005
+ 166n 0.5995 205n 0.5995 206n 1.2005 245n 1.2005 246n 1.1995 285n 1.1995 286n 1.2 325n 1.2 326n 0.6)
Vsn sn 0 PWL(0 0.905 45n 0.905 46n 0.8995 85n 0.8995 86n 0.9005 125n 0.9005 126n 0.5995 165n 0.5995
+ 166n 0.6005 205n 0.6005 206n 1.1995 245n 1.1995 246n 1.2005 285n 1.2005 286n 0.6 325n 0.6 326n 1.2)
Rsp sp inp 10k
Rsn sn inn 10k
Xdut vdda 0 inp inn clk outp outn npx_comparator
Cop outp 0 5f
Con outn 0 5f
* the quantizer's case for kickback: a second comparator on its own supply, inputs at 0.9 V +- 0.3 V
* (0.6 V, the largest difference) through 10 kohm, each pin with 1 pF to ground (integrator 2's output)
Vdd2 vdd2 0 {vdd}
Vq1 sq1 0 1.2
Vq2 sq2 0 0.6
Rq1 sq1 inq1 10k
Rq2 sq2 inq2 10k
Cq1 inq1 0 1p
Cq2 inq2 0 1p
Xq vdd2 0 inq1 inq2 clk outq1 outq2 npx_comparator

.save v(vdda) i(vdda) v(outp) v(inp) v(inn) v(sp) v(sn) v(inq1) v(inq2) v(sq1) v(sq2)
.control
set width=200
tran 10p 380n
let vh = v(vdda)[0]/2
* ---- decision times of the six 1 mV decisions
meas tran td1 TRIG AT=60.5n TARG v(outp) VAL=$&vh RISE=1 TD=60n
meas tran td2 TRIG AT=100.5n TARG v(outp) VAL=$&vh FALL=1 TD=100n
meas tran td3 TRIG AT=140.5n TARG v(outp) VAL=$&vh RISE=1 TD=140n
meas tran td4 TRIG AT=180.5n TARG v(outp) VAL=$&vh FALL=1 TD=180n
meas tran td5 TRIG AT=220.5n TARG v(outp) VAL=$&vh RISE=1 TD=220n
meas tran td6 TRIG AT=260.5n TARG v(outp) VAL=$&vh FALL=1 TD=260n
let td = vector(6)
let td[0] = td1
let td[1] = td2
let td[2] = td3
let td[3] = td4
let td[4] = td5
let td[5] = td6
let t_decide_ns = vecmax(td)*1e9
echo "t_decide_ns = $&t_decide_ns"
let td_cm09_ns = max(td1,td2)*1e9
let td_cm06_ns = max(td3,td4)*1e9
let td_cm12_ns = max(td5,td6)*1e9
echo "td_cm09_ns = $&td_cm09_ns"
echo "td_cm06_ns = $&td_cm06_ns"
echo "td_cm12_ns = $&td_cm12_ns"
* ---- correctness, at the end of evaluation (t_k + 18 ns) and of the next reset (t_k + 38 ns)
let want = 0*vector(8)
let want[0] = 1
let want[2] = 1
let want[4] = 1
let want[6] = 1
let bad = 0
let k = 1
while k < 9
  let te = 20e-9 + 40e-9*k + 18e-9
  let tr = te + 20e-9
  meas tran ve find v(outp) at=$&te
  meas tran vr find v(outp) at=$&tr
  let de = ve gt vh
  let dr = vr gt vh
  if de ne want[k-1]
    let bad = bad + 1
  end
  if dr ne want[k-1]
    let bad = bad + 1
  end
  let k = k + 1
end
let correct = bad eq 0
echo "correct = $&correct"
* ---- static supply current after decision 8 (t_8 = 340 ns)
meas tran ih avg i(vdda) from=350n to=359n
meas tran il avg i(vdda) from=370n to=379n
let iq_ua = max(abs(ih), abs(il))*1e6
echo "iq_ua = $&iq_ua"
* ---- kickback
let ep = abs(v(inp)-v(sp))
let en = abs(v(inn)-v(sn))
let ed = abs((v(inp)-v(inn))-(v(sp)-v(sn)))
let kick = 0
let kickd = 0
let k = 1
while k < 9
  let t1 = 40e-9*k + 16e-9
  let t2 = t1 + 28e-9
  meas tran kp max ep from=$&t1 to=$&t2
  meas tran kn max en from=$&t1 to=$&t2
  meas tran kd max ed from=$&t1 to=$&t2
  let kick = max(kick, max(kp, kn))
  let kickd = max(kickd, kd)
  let k = k + 1
end
let kick_mv = kick*1e3
let kick_diff_mv = kickd*1e3
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
let eq1 = abs(v(inq1)-v(sq1))
let eq2 = abs(v(inq2)-v(sq2))
meas tran kq1 max eq1 from=100n to=380n
meas tran kq2 max eq2 from=100n to=380n
let kick_1pf_mv = max(kq1, kq2)*1e3
echo "kick_1pf_mv = $&kick_1pf_mv"
.endc
.end

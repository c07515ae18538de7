# Preamp: the cascode bias had a zero-current state at -40 C

**Seen.** benches/prestart.sp (npx_preamp fed by npx_bias, held in reset, the supply ramping from 0 V in 0.1, 20
and 100 us with no operating point) on the cell without start-up: at ss_cold and ff_cold the preamp drew
0.15 nA and 0.02 to 0.03 uA against 1.17 and 1.65 mA at the operating point, 150 us after every ramp (vbp
0.76 and 1.27 V off; startup_err_pct 100). At tt it left that state 24.6 us after the 0.1 us ramp, at ss_hot
14.4 us after it (runs of 2026-12-22, signoff sim on the working tree). The whole circuit did not read at
ss_cold after a ramp (first reading 0.702 against 0.419).

**Cause.** vbpc (the PMOS cascode gate) is set by XMN1, whose gate vbn takes its current through the cascode
XMC1, whose gate is vbpc. With vbpc at vdda every reference cascode (XMC0, XMC1, XMC3, XMCF) is off: ib's PTAT
core pulls vbp to 0 V without current, vbn stays at 0 V and XMN1 never pulls vbpc down, a self-consistent
state with no current. Only leakage lifts it, which it does at 27 C and above and not at -40 C. Every other
bench started from the operating point, which ngspice finds in the conducting state.

**Fix.** A start-up path in npx_preamp that does not depend on the current it enables: while vbn is at 0 V a
weak pull-up (three 0.5/20 PMOS in series) holds su high and XMSU3 pulls vbpc down, which turns the cascodes on;
once the tail reference conducts, XMSU2 (a tail finger's copy on vbn) pulls su to vssa and XMSU3 is off. After
the fix the same bench: within 0.09 to 0.15% of the operating point's current at all four corners after every
ramp, settled 1.6 (ff_cold) to 10.1 us (ss_hot) after the 0.1 us ramp, su at 1 to 2 mV (row preamp_startup,
runs of 2026-12-22 on the working tree). The preamp bench (signoff sim at each corner, 2026-12-22): gain, bandwidth, lag,
noise, compression and both loop margins equal those of the cell without start-up to the digits printed (the
clean-clone CI run of commit c978aef; at ff_cold a run of the old cell beside it); the supply rises by the
pull-up's 0.3 uA. The CM error and the CM kick's ring, figures of a switching transient, are equal at tt,
ss_cold and ss_hot and moved at ff_cold (1.33 to 1.50 mV against 5; ring 6.2 to 1.4%, 12.8 to 12.2% against
20); XMSU3 is off there (V_GS 2.3 mV), so the likely cause is the transient's other time steps, not shown by a
run.

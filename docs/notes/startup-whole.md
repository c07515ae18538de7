# Start-up of the whole circuit from a supply ramp (first review C6)

**Failure.** benches/startup.sp (make startup; held/nowprox-held.toml) starts npx_afe with the sensor at 4 mm from
every node at 0 V (uic, no operating point), the supply ramping from 0 to 1.8 V in 10 us, the carrier and CLK8
running from t = 0, RST_N released at 60 us. In its run at tt (scratch configuration on commit 6d45b76 plus the
start-up bench, 2026-12-21), read from the run's waveforms:
- the driver stays off after the ramp: the coil current's peak-to-peak is 5 to 7 uA up to 30 us; the drive
  starts between 30 and 40 us;
- then the coil carries a DC current of 1.49 mA (mean over 1 us at 40 us), 0.64 mA at 50 us, 0.31 mA at 59 us,
  0.10 mA at 70 us and 11 uA at 86 us, on top of a 1.7 to 1.9 mA peak-to-peak drive: the driver's DC state
  settles over some 40 us;
- VCMC overshoots to 1.011 V at 15 to 20 us and settles to 0.891 to 0.892 V from 50 us;
- after RST_N's release at 60 us, phase A never ran and the integrators' reset never cleared up to 87 us: no
  reading (the post script stops on "phase A did not run after lock").
A shorter run (release at 15 us, 19 us long, same configuration) showed the same dead driver (v_R peak-to-peak
3 to 4 mV against about 400 mV); there phase A ran after the release but the aligner, whose comparator sees the
sign of v_R, never locked.

**Cause.** Not shown by a run yet; the likely one, read from spice/npx_driver.spice: the driver's filtered bias
and gate lines start from 0 V through large resistors. Its mirrors' gate line ibf is ib through 1 Mohm into 9.8 pF
(about 10 us), gp's sources and the error amp's load share pbwf (1 Mohm, 9.8 pF), A's PMOS gate vrf is vr through
200 kohm into 9.8 pF (2 us), and the composites' signal gates ga and gb take their DC through 3 Mohm into the 1.8
plus 3.2 pF of their coupling and shunt capacitors (about 15 us). Every current in the driver scales with ibf, so
the drive comes up some three of its time constants after the bias core (30 us; seen: 30 to 40 us), and while ga
and gb still settle, I_A and I_B differ and the outputs carry DC (seen: the coil's DC falls by e about every 11 to
15 us). The aligner's failure to lock after the release at 60 us, with the drive running, is not explained by this
(in the short run, released at 15 us, phase A ran after the release); the phase logic's state after a ramp with
RST_N low is the other suspect. The bias core and VCMC start on their own (bias bench: within 5 mV of vdda/2
about 50 us after a fast ramp at ss_cold).

**Fix.** Open (signoff/pending: held_startup): precharge the driver's filtered lines while RST_N is low (a switch
across each long resistor, or a datasheet start-up time of some 100 us before RST_N's release), find why the
aligner did not lock, then run make startup again. The bench and its rows (startup_shift, startup_coil_dc, startup_vcmc) are in the held
configuration; a start-up run costs about four 27 us transients, too much for CI as it stands.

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

**Cause.** Not traced yet. The bias core and VCMC start on their own (bias bench: within 5 mV of vdda/2 about
50 us after a fast ramp at ss_cold), so the suspects are the driver's own loops from a zero state (its error
amp and the DC servo of the output stage, which the operating point solves directly in every other bench) and
the phase logic's state after a ramp with RST_N low.

**Fix.** Open (signoff/pending: held_startup): trace the driver's zero state and the phase logic's, then run
make startup again. The bench and its rows (startup_shift, startup_coil_dc, startup_vcmc) are in the held
configuration; a start-up run costs about four 27 us transients, too much for CI as it stands.

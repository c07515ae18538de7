# Start-up of the whole circuit from a supply ramp (first review C6)

**Bench.** benches/startup.py (make startup; held/nowprox-held.toml, rows startup_*): four whole-circuit runs a
corner, side by side. The plate at 1 mm and at 4 mm from the operating point, as the readout bench runs them;
and the same from every node at 0 V (uic, no operating point), the supply ramping from 0 V to vdd in 1 us, the
carrier and CLK8 running from t = 0, RST_N released 150 us after the ramp. A power-up that leaves a block in a
false state reads far from the operating point's run.

**Failures seen, with their causes and fixes.**
1. *No reading after the release.* The earlier bench (benches/startup.sp, 10 us ramp, RST_N at 60 us, runs of
   87 us, tt, 2026-12-21) saw phase A never run after the release. Cause: the bench's CLK8 source,
   benches/clk8.inc, listed its edges up to 55 us only, so the phase logic had no clock after the release (read
   from the generator, benches/clk8.py). Fix: the generator writes CLK8 to 180 us, and startup.py refuses a run
   that outlasts it.
2. *The driver starts late and carries DC.* At tt the drive started 30 to 40 us after the 10 us ramp, and the
   coil then carried 1.49 mA of DC decaying to 11 uA by 86 us (same runs); at ss_cold, driver and bias alone
   after a 1 us ramp, -31 uA at 100 us and -6 uA at 150 us (scratch run, 2026-12-22). Cause: the driver's
   filtered bias and gate lines charge through 0.2 to 3 Mohm (spice/npx_driver.spice). Not changed in the
   circuit: the bench releases RST_N 150 us after the ramp, the power-up time the datasheet's rst_n row gives,
   and row startup_coil_dc holds the coil's DC at the release.
3. *The preamp's cascode bias does not start at -40 C.* docs/notes/preamp-bias-startup.md.
4. *The integrators' OTAs stay dead through the reset at ss_cold.* With the preamp mended, make startup at
   ss_cold (2026-12-22, on commit 077e508 with this bench) read 0.2736 against 0.4201 at 1 mm and -0.0798
   against -0.0266 at 4 mm: 0.147 FS, 33% of the span, against the row's 0.01 FS. tt, ss_hot and ff_cold read
   as from the operating point. Every node's mean over 1 us with RST_N low, 149 to 150 us after the ramp,
   against the operating point's (scratch run at ss_cold): in both integrators the OTA's CMFB node at 0 V
   (0.59 V from the operating point), outputs and inputs at 0.25 to 0.27 V (0.815 V), stage 1's outputs at
   1.29 V (0.68 V). Cause: the reset shorts C_I, so each OTA is a unity-gain follower whose inputs are its own
   outputs. From 0 V its NMOS pair is off, stage 1 carries no current, its loads hold the stage-2 PMOS gates
   near vdda, and the CMFB, which asks for a higher output, has no device to raise it: a state with no current
   that only leakage leaves, which it does at 27 C and not at -40 C. After the release the capacitors'
   transfers lift the summing nodes over many cycles, and the first reading is off. Fix: while rsti is high, the summing
   nodes are also tied to vcm (a w = 0.5 npx_sw each, after the cells' other devices: Xrs3/Xrs4 in npx_int1,
   Xr3/Xr4 in npx_int2), which sets the follower's input common mode whatever the ramp left; the running
   follower drives them only with its offset. The same scratch run 20 us after the ramp: both integrators'
   outputs at VCMC. On the first tree with it, one readout run at tt lost the phase logic's count to a
   numerical flip of its flops, mended by a tighter charge tolerance (docs/notes/clkgen-newton-flip.md).

**Results** (make startup's bench, signoff sim, 2026-12-22; readings in FS, from the operating point / after
the ramp). The circuit of commit 7319c42 (before the OTAs' common-mode mend and the driver's fourth cut), both
fixes and chgtol 1e-15:

| corner | 1 mm | 4 mm | span % FS | startup_shift (FS) | lock after release (ns) | coil DC at release (uA) | VCMC off (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.4200 / 0.4198 | -0.0267 / -0.0253 | 44.7 / 44.5 | 0.0014 | 626.8 | 5.39 | 3.59 |
| ff_cold | 0.0765 / 0.0778 | -0.5148 / -0.5111 | 59.1 / 58.9 | 0.0037 | 626.4 | 2.32 | 8.42 |

tt and ss_hot were not run on that circuit. Their last runs, with the preamp mended and the integrators' reset as
before (commit 077e508 with this bench): tt 0.2954 / 0.2888 and -0.2008 / -0.1995 (startup_shift 0.0066 FS,
lock 626.6 ns after the release, coil DC 2.58 uA, VCMC 6.86 mV off), ss_hot 0.4664 / 0.4683 and 0.0513 /
0.0530 (0.0019 FS); the same runs gave ss_cold 0.147 FS (failure 4) and ff_cold 0.0031 FS.

The bench costs four whole-circuit runs a corner, two of them 178 us long (6.6 times the readout's 27 us): it
stays out of CI (signoff/pending: held_startup).

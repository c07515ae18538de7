# Nowprox review table

Each finding of the plan's review (R1 to R11), of the second review of the plan (cases 1 to 5) and of the
review of the first whole circuit (C1 to C13) with the test or run that covers it and its status. A figure named here comes from the run named beside it; rows are
in signoff/nowprox.toml, open items in signoff/pending. "Open" means the row runs and misses, or cannot run
yet, and is listed.

## First review (findings R1 to R11)

| id | finding | covered by | status |
|---|---|---|---|
| R1 | signs of the reading | readout bench: span_pct > 0 (readout_post.py stops the run on a span <= 0) and the row int1_swing (integrator 1's peak differential output over the readout runs, <= 0.6 V) at every corner | met: span 48.9% FS at tt, 41.5 to 58.0% at the other corners; integrator 1 peak 0.31 V at tt, 0.44 V worst (ss_cold) (W) |
| R2 | the driver inverts; timing from the current | driver bench: phase_deg of i against -v_CAR (row driver_phase, <= 1 deg); the phase aligner takes P from the sign of v_R (npx_clkgen); readout's int1_swing row | met: phase 0.04 to 0.37 deg over the corners (driver bench, signoff sim of 2026-12-23); readings settle after lock at every corner (W) |
| R3 | DC in the DAC reference folds noise | npx_int1's peak-to-peak C_REF pairs; VCMC buffer in npx_bias; dcinject (100 uA into DRV, mean of four sinc3/32 outputs, row dc_injection <= 0.1% FS), now a held make target (make dcinject) | met where run, held out of CI: 0.053% FS at default tolerances (DC/CM track's scratch run) and 0.014% FS in the CI run of commit e4a5760 (signoff/pending: held_dcinject); the model's V_dc term is not built (pending: model) |
| R4 | trim LSB and tracking | C_T samples PRIP - VCMC at the zero crossing, 22 fF units; trim bench at every corner and over five mismatch samples (rows trim, trim_mismatch), before_pct_span printed; trimsearch follows the datasheet's procedure and characterises the array through the netlist (row trimsearch_code, a held make target) | met at tt, ss_cold, ss_hot (0.112, 0.149, 0.279% of span, CI); ff_cold and mismatch samples 1 to 3 broken by the trim bench's looser tolerance (signoff/pending: ci_tolerance, trim, trim_mismatch); code 0 from the procedure, equal to the committed code (held_trimsearch) |
| R5 | the coil cannot give the span at 28 mV FS | sensor/gen_sensor.py prints w Re(M_eff): 28.99 ohm (none), 27.40 (4 mm), 24.01 (2 mm), 18.88 (1 mm); tests/test_sensor.py checks Greenhouse's method against tests/cases/greenhouse_hand_worked.md; FS at the pick-up set by u(no target) = 1.75, c = 1.55 (spice/npx_int1.spice); readout rows at every corner | met: the table prints as listed; readings within +-0.7 at every corner (W) |
| R6 | driver headroom at ss_cold | driver bench at ss_cold and 1.2x: out_window_vpp (row driver_window), composite_margin_mv, hd3_rej_db (row driver_hd3), idc_ua (row driver_dc); readout's drive_step row at every corner | met at ss_cold and 1.2x: output window 0.8 V (>= 0.6), HD3 rejection 58.0 dB (>= 55), DC 2.4 uA worst (driver bench, signoff sim of 2026-12-23); open: the +-20% drive step moves the 4 mm reading by 1.34% of span at ss_cold (limit 1), listed |
| R7 | noise budget | preamp bench: noise_nv from .noise (row preamp_noise, <= 3.5 nV/rtHz); the model that adds kT/C and prints each term is not built (signoff/pending: model) | met for the preamp: 2.08 to 3.35 nV/rtHz (B); the model's noise sum is not built (pending: model); driver noise at the pick-up is open (case 4) |
| R8 | cost of sign-off | .ci/run prints its wall time and ngspice CPU time; the README records both | recorded, aim missed: README, "Sign-off cost"; signoff/pending: ci_time |
| R9 | integrator 1's OTA offset | npx_int1 chops its OTA with P; offset bench over five fixed-seed mismatch samples (row ota_offset) | open, listed: 0.133, 0.087, 0.091, 0.149, 0.0005% FS over the five samples (CI) |
| R10 | readings near overload | trim bench prints reading_no_target (row no_target_reading, within +-0.6); readout rows | open at ff_cold, listed: the no-target reading is -0.289 at tt, -0.080 at ss_cold, -0.021 at ss_hot and -0.619 at ff_cold against +-0.6 (W): the readings go as 1/R_S, lowest at ff_cold; readings at 1 mm and 4 mm stay within +-0.7 at every corner |
| R11 | phase of the divider after RST_N | align bench: RST_N released in each of the four quarters, 3.8 us runs; rows align_lock (<= 1000 ns), align_phase (phase A's first rise after lock, the same against the carrier within 1 ns) and align_samples (every C_REF sample at its peak with its pair's sign, every C_S opening at a zero crossing); the readings follow from that state | met: lock 422 to 797 ns after release, phase spread 0.41 ns, 84 sampling instants checked, none wrong (CI) |

## Second review of the plan (cases 1 to 5)

Each case was read against the design as built, and run where a run could show it. (The issue names
doc/design_review.rst; the project keeps its review table here, in docs/review.md.) Figures: signoff sim runs of 2026-12-21 named in the README (W: whole circuit, align included; B: blocks; P: plateloss; O: offset).

| case | what it says, in short | what was done | status |
|---|---|---|---|
| 1 | the preamp lags 8 to 11 deg at 2 MHz, so the sample taken at the current's zero crossing picks up sin(lag) of the plate's in-phase loss term, which changes with alloy and temperature | the readout bench runs 1 mm again with the plate's resistance doubled (the loss term alone changes); row plate_loss (<= 0.4% FS, 1% of the 40% typical span) at every corner | met: 0.018% FS at tt, 0.098 at ss_cold, 0.275 at ss_hot, 0.000 at ff_cold (README: the readout runs of the CI run of commit e4a5760) since C_S's switches widened (C8); delaying C_S's opening edge is not built |
| 2 | the trim procedure needed the no-C_FT reading, which no real board can give | the datasheet's procedure now reads the code from a table of C_FT, measured unpowered between the coils (docs/datasheet.md, "Feedthrough trim"); trimsearch follows it (LCR step on the sensor, table read from the datasheet); the no-C_FT run is only the check, in the trim bench (its ref run against the committed code at every corner and mismatch sample); row trimsearch_code | fixed: datasheet table from C_FT measured unpowered; trimsearch follows it to code 0, equal to the committed code (code_error_lsb 0 in the CI run); the no-C_FT run stands only as the check, in the trim bench |
| 3 | the preamp's 0.3% compression alone limits SNDR to about 69 dB, and a tone above 500 Hz hides it | the preamp row is tightened to compression <= 0.1% at 0.3 V at every corner (row preamp_compression); the model (not built) must carry the measured nonlinearity and an SNDR tone below 333 Hz: the rule stands in signoff/pending under model_sndr_tone | fixed for the preamp: compression <= 0.1% at 0.3 V at every corner, 0.021 to 0.095% (B); the model's part (measured nonlinearity, tone below 333 Hz) is not built yet: signoff/pending model_sndr_tone |
| 4 | driver current noise is missing from the SNDR budget and can exceed it | the noise bench (first review C1) folds the whole pick-up path's noise from every alias band, with kT/C and OTA terms; row noise_ceiling (>= 75 dB) replaces driver_noise | open, listed: SNR ceiling 49.9 to 57.0 dB against 75 (noise bench, CI; signoff/pending: noise_ceiling) |
| 5 | the trim mismatch row compared runs from different random dies | signoff keeps a sample's mismatch across alterparam and reset; the trim bench prints a mismatch-set operating-point voltage (integrator 1's OTA offset in reset) in each of its five runs, and row trim_same_die holds their spread at 0 over the five samples | already handled: signoff keeps a sample's mismatch across alterparam and reset; die_mark_spread_uv is 0 at every corner and in each of the five mismatch samples (the CI run of commit 41027e0), row trim_same_die |

## Review of the first whole circuit (findings C1 to C13)

Each finding of the review of the first whole circuit, with the test or run that covers it and its status.
Figures name their run: **CI** is a clean-clone `.ci/run` named beside the figure (README, "Sign-off cost");
named bench runs are `signoff sim` runs of 2026-12-21.

| id | finding | covered by | status |
|---|---|---|---|
| C1 | noise: the SNDR row out of reach as built | bench noise (.noise of bias, driver, sensor at 4 mm, preamp and C_S in track, carrier through 50 ohm; the alias sum over f_k = (2k+1) x 2 MHz, kT/C of C_S, C_REF, C_CTR and C_T and the OTA term at the corner's temperature, full scale at the sampler from the circuit, each block's share); project row noise_ceiling (snr_ceiling_db >= 75) at every corner; it replaces the row driver_noise | open, listed: SNR ceiling 50.5 dB (tt), 55.3 (ss_cold), 52.5 (ss_hot), 49.6 (ff_cold) against 75 (CI of commit c978aef, with the pads); the driver's coil-current noise dominates; attempt 4, 266 pF of MIM at DRV, built on the branch h2-noise: 67.5 to 69.8 dB, not merged because its 28 to 44 deg of coil lag against a fixed CLK8 costs the plate-loss row at ss_hot or ff_cold (docs/notes/noise-ceiling.md, noise-cdrv-timing.md; signoff/pending: noise_ceiling) |
| C2 | driver DC current under mismatch moves VCMC | VCMC from a class-AB buffer in npx_bias (bias bench: error at 0 and +-250 uA, output impedance, loop margin with the 10 nF); dcinject (row dc_injection); trim over five mismatch samples (trim_mismatch); every whole-circuit run prints the coil's DC current and VCMC at t = 0 (rows *_dc_t0, readout_vcmc_t0) | VCMC within 0.3 to 0.6 mV of vdd/2 with no load and within 4.0 mV sinking or sourcing 250 uA at every corner, loop margin 53 to 62 deg (bias bench, CI); 100 uA into DRV moves the 4 mm reading 0.014% FS (dcinject, CI, looser tolerance; now a held make target: signoff/pending held_dcinject); the coil's DC current at t = 0 under 1 uA in the nominal runs, but 251 and 309 uA in trim mismatch samples 4 and 5 (CI of commit f813884) (the driver's DC under mismatch: its DC servo was tried and not landed, docs/notes/driver-dc-servo.md); trim_mismatch: all five samples met, 0.036 to 0.342% of span (CI of commit f813884, at the trim bench's looser tolerance, ci_tolerance) |
| C3 | preamp CMFB continuous-time, not the specification's SC CMFB | npx_preamp's CMFB is switched-capacitor again, its operating point set in reset (rsti); preamp bench: CM error and both loops' margins at every corner, with switching | met: CM error 0.8 to 1.6 mV in steady switching, CMFB margin 122 to 142 deg, differential margin 74 to 77 deg at every corner (preamp bench, CI); the whole circuit's output CM within 6.3 mV of VCMC from the reset's release, settled before the first reading window (scratch run of the DC/CM track at tt) |
| C4 | no wire loads, no pad capacitance | the kit's analog-pad capacitance (1.061 pF, its Liberty) on prip, pup, pun and drv in the whole-circuit benches and the noise bench; only the preamp's phase and reset inverters carry estimated wire loads (5 fF) | partly: pads in the benches (readout at tt moved from 0.296 / -0.201 to 0.297 / -0.200, scratch runs of 2026-12-21; noise ceiling at tt 51.6 -> 50.5 dB); wire loads in the schematics not built (signoff/pending: wire_loads) |
| C5 | OTA rows on an idealised integrator | ota bench on npx_int1 itself (npx_bias, its switches, choppers and capacitors; loops broken from the bench); no test source in a product cell (npx_ota, npx_preamp, npx_driver) | done: DC gain 76.9 (ss_hot) to 80.8 dB, integrator 1's margin 69.5 to 80.3 deg at every corner (CI of commit c978aef); the locked rows ota_gain and ota_phase_margin met at ss_cold and ss_hot; the planted fault caught; stage 1's CM loop 47.6 to 64.8 deg (loads 77/2); settling 63.3 ns at ss_cold and 65.3 at ss_hot, noise 8.95 nV/rtHz at ss_hot, offset 0.176% FS in sample 3 (signoff/pending: ota_settling, ota_noise, ota_offset); wider choppers (w = 24) made the whole circuit read 0 and were reverted (docs/notes/ota-chopper-width.md) |
| C6 | stability and start-up not all shown | rows for integrator 2's OTA loop and stage 1's CM loop (ota bench), the preamp's loop and CMFB (preamp bench), the driver's X loop (driver bench), the VCMC buffer's loop (bias bench); start-up: npx_bias from three ramps (bias bench), npx_preamp from three ramps (prestart bench), the whole circuit from a 1 us supply ramp with no operating point (benches/startup.py, held: make startup) | partly: integrator 2's loop 71.5 to 79.9 deg, both OTAs' CM loops (otacm bench: stage 1's least margin where its gain is above one 74.5 to 90.9 deg, a 5 mV vcm step settled to within 0.051 in 400 ns; at the three crossings 65.6 to 145.9 deg and 0.004), driver X loop 49.8 to 51.7 (signoff sim of 2026-12-23), VCMC buffer 53 to 62; npx_preamp's start-up within 0.08 to 0.15% of the operating point's current (CI of commit cbe00f1); the whole circuit after a 1 us ramp reads within 0.0014 FS (ss_cold) and 0.0037 (ff_cold) of its operating point's readings (make startup's bench, 2026-12-22; tt and ss_hot last run before the integrators' reset change: 0.0066, 0.0019) (docs/notes/startup-whole.md; signoff/pending: held_startup) |
| C7 | the trim array never exercised | the sensor spreads C_FT over both pick-up ends from the geometry; trimsearch characterises the array through the netlist (end codes and the no-C_FT reference) and follows the datasheet's procedure; the trim bench prints one step's weight when the code is not 0 | done for the sensor and trimsearch (held make target, signoff/pending held_trimsearch): one step -0.169% FS, C_FT's shift +0.049% FS, code 0; each bit's own weight not printed (signoff/pending: trim_bit_weights); residual after trim 0.256 (tt), 0.014 (ss_cold), 0.015 (ss_hot), 0.123 (ff_cold) % of span; mismatch samples 0.511, 0.293, 0.160, 0.133, and no value in sample 3, whose trim run lost the phase logic's count at the looser tolerance (CI of commit cbe00f1; signoff/pending: trim_same_die, trim_mismatch, ci_tolerance) |
| C8 | drive_step at ss_cold | C_S, C_CTR and C_REF track switches three times wider (sampling-path bench, docs/notes/switch-level-lag.md); readout's drive_step at every corner | met: drive step 0.56 (tt), 0.69 (ss_cold), 0.60 (ss_hot), 0.63 (ff_cold) % of span (CI of commit cbe00f1); the 4 mm readings fall with drive by some 0.003 FS at each 20% step at ss_cold, and the one sinc3/32 window that makes a reading moves with the bitstream's trajectory: the project's CI of commit 077e508, whose integrators differed only in their reset, gave 1.025 there |
| C9 | plate-loss term leaks at ss_cold | readout runs the 1 mm case again with the plate's resistance doubled (row plate_loss at every corner) | met: 0.018% FS at tt, 0.098 at ss_cold, 0.275 at ss_hot, 0.000 at ff_cold (README; row plate_loss <= 0.4) |
| C10 | sign-off cost | fewer transients (plate loss folded into readout, align by phase state, drift held), the phase generator's flops on a shared clock, jobs at four times the cores; .ci/run prints wall time and ngspice CPU time (docs/notes/sim-speed.md) | open, listed: 83 min 0 s and 36,359 s of ngspice CPU (CI of commit c978aef) against the 60-minute aim; the phase logic as hand-written gates gave about 4% (docs/notes/sim-devices.md); looser tolerances stay in the trim bench only (signoff/pending: ci_time, ci_tolerance, held_dcinject, held_trimsearch, held_startup) |
| C11 | switching kicks and slewing | the OTA's settling to 0.05% measured on npx_int1 itself through a real C_S transfer (ota bench, row ota_settling); the preamp's CM kicks with switching (preamp bench, rows preamp_cmfb_ring, preamp_cmfb_ring_sc); the reconnection kick's residual at C_S's opening is not printed yet | open, listed: settling 60.4 ns at ss_cold and 65.9 at ss_hot against 50 (CI of commit cbe00f1; signoff/pending: ota_settling); the kick's residual at C_S's opening not printed (signoff/pending: kick_residual); at tt the reconnection switches close 7.3 ns after C_S's top plate opens (a short scratch run, 2026-12-21) |
| C12 | feedthrough table extrapolated | the datasheet's table is generated (docs/trimtable.py) from the trimsearch characterisation run: the reading at both end codes and without C_FT, each the mean of two sinc3/32 outputs | fixed: one step -0.169% FS, the sensor's 9.5 pF shifts the reading +0.049% FS at code 0 (trimsearch run at tt of 2026-12-21); code 0 up to 16.5 pF, +1 above |
| C13 | records | the empty root file removed; the README's drift figure from a complete held run (make drift) or none; the pending reason on R_S's noise gone with the row driver_noise; bias_startup_off: the bench no longer states its own limit (its text and the row agree on the row's 0.25 V, far below the injector's |V_T|; 0.04 to 0.17 V over the corners in the CI run) | mended |

## Faults filed as issues

| id | finding | covered by | status |
|---|---|---|---|
| I12 | the preamp's cascode bias and the integrators' OTAs start without current at -40 C | prestart bench (rows preamp_startup, preamp_startup_off); make startup (rows startup_*) | mended: npx_preamp's start-up path; the integrators' reset ties the summing nodes to vcm |
| I13 | integrators' OTAs oscillate in common mode at slow, low-R-and-C crossings; ring fast-hot at 1.62 V | otacm bench, corners and crossings (ota_cm_*, crossing_*); make crossings | mended: npx_ota loads 34/1, Cf 500 fF, CMFB amplifier 3.75x |
| I19 | at ff, 125 C the driver's gp load was in triode; the reading follows the drive | crossing_driver_hd3 (CI); make crossings | HD3 mended (amp drives gn too); drive step still missed with an ideal driver, listed (docs/notes/driver-hot-headroom.md) |
| I27 | the datasheet gave no time for RST_N to stay low after power-up | make startup (held) | mended: the rst_n row gives 150 us after vdda settles, from make startup's ss_cold and ff_cold runs |

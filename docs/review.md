# Nowprox review table

Each finding of the plan's review (R1 to R11), of the second review of the plan (cases 1 to 5) and of the
review of the first whole circuit (C1 to C13) with the test or run that covers it and its status. A figure named here comes from the run named beside it; rows are
in signoff/nowprox.toml, open items in signoff/pending. "Open" means the row runs and misses, or cannot run
yet, and is listed.

## First review (findings R1 to R11)

| id | finding | covered by | status |
|---|---|---|---|
| R1 | signs of the reading | readout bench: span_pct > 0 (readout_post.py stops the run on a span <= 0) and the row int1_swing (integrator 1's peak differential output over the readout runs, <= 0.6 V) at every corner | met: span 48.9% FS at tt, 41.5 to 58.0% at the other corners; integrator 1 peak 0.31 V at tt, 0.44 V worst (ss_cold) (W) |
| R2 | the driver inverts; timing from the current | driver bench: phase_deg of i against -v_CAR (row driver_phase, <= 1 deg); the phase aligner takes P from the sign of v_R (npx_clkgen); readout's int1_swing row | met: phase 0.07 to 0.50 deg over the corners (B); readings settle after lock at every corner (W) |
| R3 | DC in the DAC reference folds noise | npx_int1's peak-to-peak C_REF pairs; VCMC buffer in npx_bias; dcinject (100 uA into DRV, mean of four sinc3/32 outputs, row dc_injection <= 0.1% FS), now a held make target (make dcinject) | met where run, held out of CI: 0.053% FS at default tolerances (DC/CM track's scratch run) and 0.014% FS in the CI run of commit e4a5760 (signoff/pending: held_dcinject); the model's V_dc term is not built (pending: model) |
| R4 | trim LSB and tracking | C_T samples PRIP - VCMC at the zero crossing, 22 fF units; trim bench at every corner and over five mismatch samples (rows trim, trim_mismatch), before_pct_span printed; trimsearch follows the datasheet's procedure and characterises the array through the netlist (row trimsearch_code, a held make target) | met at tt, ss_cold, ss_hot (0.112, 0.149, 0.279% of span, CI); ff_cold and mismatch samples 1 to 3 broken by the trim bench's looser tolerance (signoff/pending: ci_tolerance, trim, trim_mismatch); code 0 from the procedure, equal to the committed code (held_trimsearch) |
| R5 | the coil cannot give the span at 28 mV FS | sensor/gen_sensor.py prints w Re(M_eff): 28.99 ohm (none), 27.40 (4 mm), 24.01 (2 mm), 18.88 (1 mm); tests/test_sensor.py checks Greenhouse's method against tests/cases/greenhouse_hand_worked.md; FS at the pick-up set by u(no target) = 1.75, c = 1.55 (spice/npx_int1.spice); readout rows at every corner | met: the table prints as listed; readings within +-0.7 at every corner (W) |
| R6 | driver headroom at ss_cold | driver bench at ss_cold and 1.2x: out_window_vpp (row driver_window), composite_margin_mv, hd3_rej_db (row driver_hd3), idc_ua (row driver_dc); readout's drive_step row at every corner | met at ss_cold and 1.2x: output window 0.65 V (>= 0.6), HD3 rejection 56.5 dB (>= 55), DC 2.1 uA worst (B); open: the +-20% drive step moves the 4 mm reading by 1.34% of span at ss_cold (limit 1), listed |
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
Figures name their run: **CI** is the clean-clone `.ci/run` of this tree (README, "Sign-off cost"); named bench
runs are `signoff sim` runs of 2026-12-21.

| id | finding | covered by | status |
|---|---|---|---|
| C1 | noise: the SNDR row out of reach as built | bench noise (.noise of bias, driver, sensor at 4 mm, preamp and C_S in track, carrier through 50 ohm; the alias sum over f_k = (2k+1) x 2 MHz, kT/C of C_S, C_REF, C_CTR and C_T and the OTA term at the corner's temperature, full scale at the sampler from the circuit, each block's share); project row noise_ceiling (snr_ceiling_db >= 75) at every corner; it replaces the row driver_noise | open, listed: SNR ceiling 51.6 dB (tt), 57.0 (ss_cold), 54.2 (ss_hot), 49.9 (ff_cold) against 75 (CI); the driver's coil-current noise is 87 to 99% of the in-band power; the driver's bias lines are filtered (+1.7 dB); levers outside the driver prototyped, not built (docs/notes/noise-ceiling.md; signoff/pending: noise_ceiling) |
| C2 | driver DC current under mismatch moves VCMC | VCMC from a class-AB buffer in npx_bias (bias bench: error at 0 and +-250 uA, output impedance, loop margin with the 10 nF); dcinject (row dc_injection); trim over five mismatch samples (trim_mismatch); every whole-circuit run prints the coil's DC current and VCMC at t = 0 (rows *_dc_t0, readout_vcmc_t0) | VCMC within 0.3 to 0.6 mV of vdd/2 with no load and within 4.0 mV sinking or sourcing 250 uA at every corner, loop margin 53 to 62 deg (bias bench, CI); 100 uA into DRV moves the 4 mm reading 0.014% FS (dcinject, CI, looser tolerance; now a held make target: signoff/pending held_dcinject); the coil's DC current at t = 0 under 1 uA in the nominal runs, but 281 and 332 uA in trim mismatch samples 4 and 5 (the driver's DC under mismatch: its DC servo was tried and not landed, docs/notes/driver-dc-servo.md); trim_mismatch: samples 1 and 3 refused and sample 2 at 103.8% of span at the trim bench's looser tolerance, which broke those runs (signoff/pending: ci_tolerance, trim_mismatch); samples 4 and 5 at 0.35% of span |
| C3 | preamp CMFB continuous-time, not the specification's SC CMFB | npx_preamp's CMFB is switched-capacitor again, its operating point set in reset (rsti); preamp bench: CM error and both loops' margins at every corner, with switching | met: CM error 0.8 to 1.6 mV in steady switching, CMFB margin 122 to 142 deg, differential margin 74 to 77 deg at every corner (preamp bench, CI); the whole circuit's output CM within 6.3 mV of VCMC from the reset's release, settled before the first reading window (scratch run of the DC/CM track at tt) |
| C4 | no wire loads, no pad capacitance | not built: only the preamp's phase and reset inverters carry estimated wire loads (5 fF) | open, listed (signoff/pending: wire_loads) |
| C5 | OTA rows on an idealised integrator | ota bench on npx_int1 itself (npx_bias, its switches, choppers and capacitors; loops broken from the bench); no test source in a product cell (npx_ota, npx_preamp, npx_driver) | done: DC gain 78.8 (ss_hot) to 82.8 dB, integrator 1's margin 78.4 to 89.1 deg at every corner (ota bench on npx_int1, CI); the locked rows ota_gain and ota_phase_margin met on the schematic at ss_cold and ss_hot; the planted fault still caught (18.7 and 8.1 deg at ss_cold and ss_hot, the integrator track's run); settling and noise rows missed at the slow corners (signoff/pending: ota_settling, ota_noise) |
| C6 | stability and start-up not all shown | rows for integrator 2's OTA loop (ota bench), the preamp's loop and CMFB (preamp bench), the driver's X loop (driver bench), the VCMC buffer's loop (bias bench); start-up from a supply ramp: npx_bias only | partly: integrator 2's loop 60.5 to 80.4 deg, integrator 1's CMFB 60.5 to 87.8 deg, stage 1's CM loop 38.1 deg at ss_cold and 38.2 at ff_cold against 45 (ota bench, CI; signoff/pending: ota_cm1_pm), preamp loops as C3, driver X loop 47.2 to 52.2 deg, VCMC buffer 53 to 62 deg; the whole-circuit start-up from a supply ramp not built (signoff/pending: startup_whole) |
| C7 | the trim array never exercised | the sensor spreads C_FT over both pick-up ends from the geometry; trimsearch characterises the array through the netlist (end codes and the no-C_FT reference) and follows the datasheet's procedure; the trim bench prints one step's weight when the code is not 0 | done for the sensor and trimsearch (now a held make target, signoff/pending held_trimsearch): at default tolerances one step -0.169% FS, C_FT's shift +0.049% FS, code 0; each bit's own weight not printed (signoff/pending: trim_bit_weights); residual after trim 0.112 (tt), 0.149 (ss_cold), 0.279 (ss_hot), ff_cold not measured (its span runs broke at the looser tolerance) % of span (trim bench, CI) |
| C8 | drive_step at ss_cold | C_S, C_CTR and C_REF track switches three times wider (sampling-path bench, docs/notes/switch-level-lag.md); readout's drive_step at every corner | open, listed: 0.53% of span at tt, 0.70 at ss_hot, 2.73 at ss_cold for the 0.8x step (README; signoff/pending: drive_step); the sampling path itself holds 0.016 to 0.057% (sampling bench, CI); the integrator track's earlier whole-circuit run at ss_cold gave 0.687, before the transfer switches, integrator 2's load and the sensor changed; the 0.8x shift at ss_cold is not traced |
| C9 | plate-loss term leaks at ss_cold | readout runs the 1 mm case again with the plate's resistance doubled (row plate_loss at every corner) | met: 0.018% FS at tt, 0.098 at ss_cold, 0.275 at ss_hot, 0.000 at ff_cold (README; row plate_loss <= 0.4) |
| C10 | sign-off cost | fewer transients (plate loss folded into readout, align by phase state, drift held), the phase generator's flops on a shared clock, jobs at four times the cores; .ci/run prints wall time and ngspice CPU time (docs/notes/sim-speed.md) | open, listed: the sign-off is about 90 minutes on 8 cores here against the 60-minute aim (README, "Sign-off cost"); looser tolerances in the trim bench move readings 0.005 to 0.009 FS and broke some of its runs (signoff/pending: ci_time, ci_tolerance, held_dcinject, held_trimsearch) |
| C11 | switching kicks and slewing | the OTA's settling to 0.05% measured on npx_int1 itself through a real C_S transfer (ota bench, row ota_settling); the preamp's CM kicks with switching (preamp bench, rows preamp_cmfb_ring, preamp_cmfb_ring_sc); the reconnection kick's residual at C_S's opening is not printed yet | open, listed: settling 73.3 ns at ss_cold and 67.3 at ss_hot against 50 (ota bench runs of 2026-12-21; signoff/pending: ota_settling, kick_residual) |
| C12 | feedthrough table extrapolated | the datasheet's table is generated (docs/trimtable.py) from the trimsearch characterisation run: the reading at both end codes and without C_FT, each the mean of two sinc3/32 outputs | fixed: one step -0.169% FS, the sensor's 9.5 pF shifts the reading +0.049% FS at code 0 (trimsearch run at tt of 2026-12-21); code 0 up to 16.5 pF, +1 above |
| C13 | records | the empty root file removed; the README's drift figure from a complete held run (make drift) or none; the pending reason on R_S's noise gone with the row driver_noise; bias_startup_off: the bench no longer states its own limit (its text and the row agree on the row's 0.25 V, far below the injector's |V_T|; 0.04 to 0.17 V over the corners in the CI run) | mended |

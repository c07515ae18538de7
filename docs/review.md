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
| R3 | DC in the DAC reference folds noise | npx_int1's peak-to-peak C_REF pairs; dcinject bench: 100 uA into DRV, mean of four sinc3/32 outputs, row dc_injection (<= 0.1% FS, tt). The model's V_dc term is not built (signoff/pending: model) | open, listed: 100 uA into DRV moves the 4 mm reading by 6.88% FS at tt against 0.1% (W); the current also flows through the coil into VCMC and moves its divider by about 0.2 V; not traced further yet |
| R4 | trim LSB and tracking | C_T samples PRIP - VCMC at the zero crossing, 22 fF units (0.18% FS a step, +-2.7% FS); trim bench at every corner and over five mismatch samples (locked rows trim, trim_mismatch), before_pct_span printed; trimsearch follows the datasheet's procedure to a code, row trimsearch_code | met at the corners: residual 0.025% of span at tt, 0.055% at ss_cold, 0.000 at ss_hot, 0.126% at ff_cold (W, and the CI run of commit 41027e0); open over mismatch, listed: 7.64% of span at sample 4 of five (0.01 to 0.59% in the others), where C_FT moves the no-target reading by 0.033 FS on the same die; one step 0.19% FS as run at tt; before_pct_span printed (0.025% at tt); the sensor's C_FT moves the reading far less than the sensor model alone predicts, an open question (signoff/pending: feedthrough_small) |
| R5 | the coil cannot give the span at 28 mV FS | sensor/gen_sensor.py prints w Re(M_eff): 28.99 ohm (none), 27.40 (4 mm), 24.01 (2 mm), 18.88 (1 mm); tests/test_sensor.py checks Greenhouse's method against tests/cases/greenhouse_hand_worked.md; FS at the pick-up set by u(no target) = 1.75, c = 1.55 (spice/npx_int1.spice); readout rows at every corner | met: the table prints as listed; readings within +-0.7 at every corner (W) |
| R6 | driver headroom at ss_cold | driver bench at ss_cold and 1.2x: out_window_vpp (row driver_window), composite_margin_mv, hd3_rej_db (row driver_hd3), idc_ua (row driver_dc); readout's drive_step row at every corner | met at ss_cold and 1.2x: output window 0.65 V (>= 0.6), HD3 rejection 56.5 dB (>= 55), DC 2.1 uA worst (B); open: the +-20% drive step moves the 4 mm reading by 1.34% of span at ss_cold (limit 1), listed |
| R7 | noise budget | preamp bench: noise_nv from .noise (row preamp_noise, <= 3.5 nV/rtHz); the model that adds kT/C and prints each term is not built (signoff/pending: model) | met for the preamp: 2.08 to 3.35 nV/rtHz (B); the model's noise sum is not built (pending: model); driver noise at the pick-up is open (case 4) |
| R8 | cost of sign-off | .ci/run prints its wall time; the README records the last CI time | recorded, aim missed: .ci/run prints its wall time and the machine's cores; the clean-clone CI run of commit 41027e0 took 84 min 41 s on 8 cores (README), against the 30-minute aim |
| R9 | integrator 1's OTA offset | npx_int1 chops its OTA with P; offset bench over five fixed-seed mismatch samples: offset_pct_fs (row ota_offset, <= 0.1% FS) and, beside it, unchopped_pct_fs | open, listed: 0.028 to 0.125% FS over five samples at tt, three above 0.1 (O); unchopped 0.59 to 5.2% FS, so chopping removes 96 to 98% of it; the residual is not yet traced (charge injection of the chopper switches is the first suspect since they grew to w = 6) |
| R10 | readings near overload | trim bench prints reading_no_target (row no_target_reading, within +-0.6); readout rows | open at ff_cold, listed: the no-target reading is -0.289 at tt, -0.080 at ss_cold, -0.021 at ss_hot and -0.619 at ff_cold against +-0.6 (W): the readings go as 1/R_S, lowest at ff_cold; readings at 1 mm and 4 mm stay within +-0.7 at every corner |
| R11 | phase of the divider after RST_N | align bench: RST_N released in each of the four quarters; rows align_spread (<= 0.2% FS) and align_lock (<= 1000 ns, two carrier periods) | met: 4 mm readings -0.19659, -0.19672, -0.19745, -0.19739 for the four release quarters, spread 0.085% FS; lock 422 to 797 ns after release (W) |

## Second review of the plan (cases 1 to 5)

Each case was read against the design as built, and run where a run could show it. (The issue names
doc/design_review.rst; the project keeps its review table here, in docs/review.md.) Figures: signoff sim runs of 2026-12-21 named in the README (W: whole circuit, align included; B: blocks; P: plateloss; O: offset).

| case | what it says, in short | what was done | status |
|---|---|---|---|
| 1 | the preamp lags 8 to 11 deg at 2 MHz, so the sample taken at the current's zero crossing picks up sin(lag) of the plate's in-phase loss term, which changes with alloy and temperature | the plateloss bench runs 1 mm with the plate's resistance as modelled and doubled (the loss term alone changes); row plate_loss (<= 0.4% FS, 1% of the 40% typical span) at every corner | still open, listed: 0.26% FS at tt, 0.06 and 0.05% at ss_hot and ff_cold, 0.46% FS at ss_cold against 0.4 (P); the preamp's lag plus the sampling switch's R_on C lag at ss_cold lets the loss term in; delaying C_S's opening edge by the lag is not built |
| 2 | the trim procedure needed the no-C_FT reading, which no real board can give | the datasheet's procedure now reads the code from a table of C_FT, measured unpowered between the coils (docs/datasheet.md, "Feedthrough trim"); trimsearch follows it (LCR step on the sensor, table read from the datasheet); the no-C_FT run is only the check, in the trim bench (its ref run against the committed code at every corner and mismatch sample); row trimsearch_code | fixed: datasheet table from C_FT measured unpowered; trimsearch follows it to code 0, equal to the committed code (code_error_lsb 0 in the CI run); the no-C_FT run stands only as the check, in the trim bench |
| 3 | the preamp's 0.3% compression alone limits SNDR to about 69 dB, and a tone above 500 Hz hides it | the preamp row is tightened to compression <= 0.1% at 0.3 V at every corner (row preamp_compression); the model (not built) must carry the measured nonlinearity and an SNDR tone below 333 Hz: the rule stands in signoff/pending under model_sndr_tone | fixed for the preamp: compression <= 0.1% at 0.3 V at every corner, 0.021 to 0.095% (B); the model's part (measured nonlinearity, tone below 333 Hz) is not built yet: signoff/pending model_sndr_tone |
| 4 | driver current noise is missing from the SNDR budget and can exceed it | the driver bench prints inoise_pa and pickup_noise_uv (.noise of driver and sensor, 0.1 to 50 MHz, 12 MHz first-order weighting); row driver_noise (<= 12 uV, the share the plan's table leaves) | still open, listed: driver_noise 313 to 396 uV against 12 uV at every corner (B); the driver alone cannot reach it (docs/notes/driver-pickup-noise.md) |
| 5 | the trim mismatch row compared runs from different random dies | signoff keeps a sample's mismatch across alterparam and reset; the trim bench prints a mismatch-set operating-point voltage (integrator 1's OTA offset in reset) in each of its five runs, and row trim_same_die holds their spread at 0 over the five samples | already handled: signoff keeps a sample's mismatch across alterparam and reset; die_mark_spread_uv is 0 at every corner and in each of the five mismatch samples (the CI run of commit 41027e0), row trim_same_die |

## Review of the first whole circuit (findings C1 to C13)

Each finding of the review of the first whole circuit, with the test or run that covers it and its status.
Figures name their run: **CI** is the clean-clone `.ci/run` of this tree (README, "Sign-off cost"); named bench
runs are `signoff sim` runs of 2026-12-21.

| id | finding | covered by | status |
|---|---|---|---|
| C1 | noise: the SNDR row out of reach as built | bench noise (.noise of bias, driver, sensor at 4 mm, preamp and C_S in track, carrier through 50 ohm; the alias sum over f_k = (2k+1) x 2 MHz, kT/C of C_S, C_REF, C_CTR and C_T and the OTA term at the corner's temperature, full scale at the sampler from the circuit, each block's share); project row noise_ceiling (snr_ceiling_db >= 75) at every corner; it replaces the row driver_noise | @C1 |
| C2 | driver DC current under mismatch moves VCMC | VCMC from a class-AB buffer in npx_bias (bias bench: error at 0 and +-250 uA, output impedance, loop margin with the 10 nF); dcinject (row dc_injection); trim over five mismatch samples (trim_mismatch); every whole-circuit run prints the coil's DC current and VCMC at t = 0 (rows *_dc_t0, readout_vcmc_t0) | @C2 |
| C3 | preamp CMFB continuous-time, not the specification's SC CMFB | npx_preamp's CMFB is switched-capacitor again, its operating point set in reset (rsti); preamp bench: CM error and both loops' margins at every corner, with switching | @C3 |
| C4 | no wire loads, no pad capacitance | not built: only the preamp's phase and reset inverters carry estimated wire loads (5 fF) | open, listed (signoff/pending: wire_loads) |
| C5 | OTA rows on an idealised integrator | ota bench on npx_int1 itself (npx_bias, its switches, choppers and capacitors; loops broken from the bench); no test source in a product cell (npx_ota, npx_preamp, npx_driver) | @C5 |
| C6 | stability and start-up not all shown | rows for integrator 2's OTA loop (ota bench), the preamp's loop and CMFB (preamp bench), the driver's X loop (driver bench), the VCMC buffer's loop (bias bench); start-up from a supply ramp: npx_bias only | @C6 |
| C7 | the trim array never exercised | the sensor spreads C_FT over both pick-up ends from the geometry; trimsearch characterises the array through the netlist (end codes and the no-C_FT reference) and follows the datasheet's procedure; the trim bench prints one step's weight when the code is not 0 | @C7 |
| C8 | drive_step at ss_cold | C_S, C_CTR and C_REF track switches three times wider (sampling-path bench, docs/notes/switch-level-lag.md); readout's drive_step at every corner | @C8 |
| C9 | plate-loss term leaks at ss_cold | readout runs the 1 mm case again with the plate's resistance doubled (row plate_loss at every corner) | @C9 |
| C10 | sign-off cost | fewer transients (plate loss folded into readout, align by phase state, drift held), the phase generator's flops on a shared clock, jobs at four times the cores; .ci/run prints wall time and ngspice CPU time (docs/notes/sim-speed.md) | @C10 |
| C11 | switching kicks and slewing | the OTA's settling to 0.05% measured on npx_int1 itself through a real C_S transfer (ota bench, row ota_settling); the preamp's CM kicks with switching (preamp bench, rows preamp_cmfb_ring, preamp_cmfb_ring_sc); the reconnection kick's residual at C_S's opening is not printed yet | open, listed: settling 73.3 ns at ss_cold and 67.3 at ss_hot against 50 (ota bench runs of 2026-12-21; signoff/pending: ota_settling, kick_residual) |
| C12 | feedthrough table extrapolated | the datasheet's table is generated (docs/trimtable.py) from the trimsearch characterisation run: the reading at both end codes and without C_FT, each the mean of two sinc3/32 outputs | fixed: one step -0.169% FS, the sensor's 9.5 pF shifts the reading +0.049% FS at code 0 (trimsearch run at tt of 2026-12-21); code 0 up to 16.5 pF, +1 above |
| C13 | records | the empty root file removed; the README's drift figure from a complete held run (make drift) or none; the pending reason on R_S's noise gone with the row driver_noise; bias_startup_off: the bench no longer states its own limit (its text and the row agree on the row's 0.25 V, far below the injector's |V_T|; 0.04 to 0.17 V over the corners in the CI run) | mended |

# OTA rows taken on an idealised integrator; loop probes inside the cell

**Seen.** The first ota bench measured the locked rows ota_gain and ota_phase_margin on npx_ota alone in an
ideal integrator (ideal capacitors, behavioural switches, no choppers, an ideal 5 uA bias), and read its
common-mode loops through two 0 V sources inside npx_ota (Vpcmf, Vpcm1), which an extracted netlist would not
have (review C5).

**Cause.** Middlebrook's double injection needs a series voltage at a break in the loop; the only breaks the
bench could reach were sources placed in the cell.

**Fix.** benches/ota.sp instantiates npx_int1 whole (its OTA, choppers, switches, MIM capacitors, trim array),
npx_int2 as its load, the comparator as integrator 2's load and npx_bias for the bias, with the phases held at a
transfer quarter's levels. Each loop is broken where it runs through a kit capacitor or resistor: a series
voltage v_s there acts on the rest of the circuit exactly as the terminal currents of that element under v_s,
so the bench drives a replica of the same kit device with v_s and copies its terminal currents into the
circuit with current-controlled sources (T_v = -v_X / (v_X + v_s)); the current injection's share into the
network side comes from the node voltages and the replica's admittances. The cell has no source left.
Check of the method (scratch deck int1/otaval.sp, `signoff sim` at tt, 2026-12-21): npx_ota in the old ideal
integrator, the same loops measured by the replica break and by the old internal probes: CMFB loop 89.7 and
89.3 deg, stage 1's CM loop 58.96 and 58.96 deg.

Results on npx_int1 as committed (`signoff sim signoff/nowprox.toml ota --corner ss_cold,ss_hot`, and tt,
2026-12-21): OTA gain 81.4 / 78.8 / 81.6 dB; integrator 1's PM 89.1 / 79.9 / 81.5 deg (the lower of QB and QA;
QB crossover 36 / 30 / 47 MHz) at ss_cold / ss_hot / tt; integrator 2's loop 60.5 / 80.4 / 77.4 deg
(docs/notes/ota-int2-margin.md); CMFB loop 73.4 / 87.7 / 83.1 deg; stage 1's local CM loop 38.0 / 45.4 / 47.5 deg
(59 deg at tt in the ideal integrator: open). The planted fault tests/faults/ota_no_rz.patch reads 18.7 / 8.1 deg
at ss_cold / ss_hot (scratch copy of the tree, same command).

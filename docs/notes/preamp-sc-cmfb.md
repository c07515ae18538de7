# Preamp: switched-capacitor CMFB restored, operating point defined in reset

**Symptom.** First review, C3: the specification names an SC CMFB for the preamp; the cut in place used a
continuous-time CMFB because a plain operating point left the SC loop's output common mode undefined
(docs/notes/preamp-cmfb-op.md). The cell also held 0 V loop-probe sources (Vpa, Vpb, Ipa, Ipb, Vpc, Ipc),
test sources that vanish from an extracted netlist (C5).

**Cause.** An SC CMFB has no DC path to cmc (the sinks' gates): only capacitors and open switches. Its steady
state, V(cmc) - V_out,cm = vbref - vcm, also needs a reference vbref equal to the gate voltage the sinks need,
which the folded branch's mirror ratio errors (5 times amplified in sink = top - tail) move by 8 to 25% of
the sink current over corners.

**Fix.** (1) Two-capacitor-pair SC CMFB on phi_a / phi_b (C_C 1 pF, C_S 0.25 pF, LVT transmission gates).
(2) A new last port, rsti (the integrators' reset from npx_clkgen, high from power-up until lock), holds the
outputs at vcm and cmc at vbref: the operating point is defined and the capacitors start with their
steady-state charge. (3) vbref from a 1/24 replica of one folded branch (five half top fingers; the core
went from 61/49 to 60/48 fingers a side, so 60 : 48 : 12 = 5 : 4 : 1, which also paid for the replica's
31 uA) whose input device hangs on the main tail node with its gate at vcm. (4) No source in the cell:
the bench measures both loops at the output pins by Blackman's formula, killing the input pair's or the
sinks' gm with bench VCCSs (AC only); on the former cell this read 75.5 / 69.5 deg where the inside probes'
Middlebrook read 72.6 / 69.2 deg (tt, scratch runs of 2026-12-21).

**Steps that failed on the way** (benches/preamp.sp at tt and ss_cold, 2026-12-21):
- A replica with its own two tail fingers: vbref 13 mV off the sinks' need at ss_cold (the tail's V_DS at
  0.22 V is where a finger's current is most sensitive to it); on the main tail node: 0.2 mV.
- With the replica's gate at vcm and vbref straight on the switches, a common-mode kick on the outputs rang
  by 35 to 39%: the pair's gates follow the output's common mode through C_F (11%), the shared tail moves,
  and vbref moves 28 times as much; the refresh over-corrected by about -0.4 of the error per cycle.
  Gates at sa and sb instead took the ringing away but also the replica's DC loop, leaving its own error
  (5 mV at tt, 9.5 mV at ss_cold; output CM 5.7 and 14.4 mV off, compression 0.112% at ss_cold).
  Kept: gate at vcm (the DC loop divides the replica's error by about 29) and vbref through 1 Mohm and
  10 pF (16 kHz) to the switches, far below the refresh's 0.3 MHz: ring under 6%, CM error 1.2 to 1.6 mV.
- C_S of 0.5 pF: 0.107% compression at ss_cold (0.25 pF: 0.095%); C_C of 2 pF: 0.125%.
- The bench's stand-in for the refresh in the small-signal runs: 1 kH inductors made the later transients
  fail in their first picoseconds; now a VCVS and 1/(f C_S) (averaged model), removed for transients.

**Result** (benches/preamp.sp, `signoff sim signoff/nowprox.toml preamp`, 2026-12-21):

| figure | tt | ss_cold | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| gain | 7.83 | 7.85 | 7.85 | 7.84 | 7.2 to 8.8 |
| f_3dB (MHz) | 14.6 | 13.2 | 12.6 | **17.6** | 10 to 15 (pending at ff_cold, as before: 18.0) |
| lag at 2 MHz (deg) | 9.05 | 9.67 | 10.08 | 7.82 | <= 12 |
| input noise (nV/rtHz) | 2.60 | 2.28 | 3.36 | 2.05 | <= 3.5 |
| compression at 0.3 V (%) | 0.038 | 0.095 | 0.086 | 0.021 | <= 0.1 |
| differential loop PM (deg) | 75.5 | 74.4 | 73.9 | 76.8 | >= 55 |
| CMFB loop PM (deg), crossover (MHz) | 124.9, 1.71 | 135.3, 1.28 | 141.7, 0.99 | 122.1, 1.92 | >= 45 |
| supply (mA) | 1.585 | 1.172 | 1.629 | 1.648 | <= 1.6 at tt |
| output CM - vcm, steady switching (mV) | 1.19 | 1.55 | 0.77 | 1.33 | |
| output CM - vcm, operating point in reset (mV) | 0.20 | 0.19 | 0.21 | 0.18 | |
| CM kick in phi_a: ring (%), settle to 1 mV (ns) | 0.7, 121 | 0.4, 123 | 0.2, 122 | 6.2, 113 | |
| CM kick ending phi_b: ring (%), settle (ns) | 5.8, 91 | 3.2, 101 | 3.7, 98 | 12.8, 1133 | |

The CMFB loop's phase margin is read in AC with the refresh's averaged model (bench) and the phases
static; the kicks are the same loop with switching (15 to 16 mV kicks; a two-pole loop of 45 deg would
ring by about 23%). The slower settling of the second kick at ff_cold is the refresh taking back the part of
the kick that C_S carried away (1/5 a cycle).

**Whole circuit** (the same scratch run, tt, 2026-12-21): the preamp's outputs start at VCMC - 0.15 mV
(held by the reset); rsti falls at 1.13 us; the output CM then stays within 6.3 mV of VCMC at every instant
(the 2 MHz ripple of VCMC, which the CMFB follows in part) and its mean over 2.5 to 3.0, 3.0 to 3.5 and
3.5 to 4.0 us is +0.15, +0.71 and +1.05 mV: settled before the first reading window.

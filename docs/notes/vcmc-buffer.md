# VCMC: the 2.2 kohm divider let the driver's DC current move the front end's common mode

**Symptom.** First review, C2: in mismatch samples at tt the driver's DC output current was -21 to +129 uA;
its only DC return was VCMC's 2 x 4.4 kohm divider (2.2 kohm), so VCMC sat at 0.81 to 1.22 V and drifted
inside the reading window; 100 uA injected at DRV (dcinject bench) moved the 4 mm reading 6.9% FS. The
divider also took 205 uA of the bias cell's 236 uA.

**Cause.** A resistive VCMC has the divider's Thevenin resistance at DC; the board's 10 nF only helps above
about 7 Hz. Every DC current into the coil's return moves the common mode of the coil, the preamp's inputs
and the integrators by 2.2 mV per uA.

**Fix.** A class-AB buffer in npx_bias (vdda/2 from a 600 kohm divider, LVT NMOS error pair, Monticelli
floating pair in the error amplifier's output branch, push-pull output at 20 uA idle), with the board's
10 nF as the dominant pole and an Rz-Cz lag-lead on the PMOS gate. A first cut fed the floating pair from
separate PMOS and NMOS copies of the bias: their 1.8 uA difference (unequal lengths) had to come from the
error pair, 44 mV of offset; a floating pair fed by the error amplifier's own branch has no such difference.
A cascode-like XE5 in the diode branch (its gate at vbn2) then took the remaining 2.8 mV to 0.3 mV.

**Result** (benches/bias.sp, `signoff sim ... bias`, 2026-12-21, tt / ss_cold / ss_hot / ff_cold):
|VCMC - vdda/2| 0.34 / 0.42 / 0.61 / 0.31 mV with no load; sourcing 250 uA 0.31 / 2.10 / 1.08 / 0.19 mV;
sinking 250 uA 2.43 / 2.53 / 4.00 / 2.00 mV; output impedance at 1 Hz 10.0 / 9.3 / 19.8 / 8.0 ohm; at 2 MHz
with the 10 nF 8.0 ohm (the capacitor's), the buffer's own 468 / 860 / 633 / 336 ohm; loop phase margin
with the 10 nF (current injection at the pin, in the bench) 53.7 / 53.0 / 61.6 / 53.4 deg at the worst of
-250, 0, +250 uA, crossover 39 / 24 / 30 / 53 kHz idle; with the coil's 1 mA at 2 MHz and 20 pF switched at
8 MHz 0.1 V away, the mean stays within 0.43 / 0.15 / 0.63 / 0.34 mV (16 mV pp ripple, the 10 nF's).
Supply: bias core 31.5 uA at tt (21.3 to 34.0 uA over corners), buffer 40.6 uA at tt (21.6 to 46.5 uA). Start-up from 1 ns,
10 us and 100 us ramps: the bias current and VCMC (within 0.6 mV) as before at every corner.

**Whole circuit** (scratch copy of npx_afe with the preamp's rsti wired, benches/frontend.inc with a 0 V
ammeter in series with the primary, tt, 4 us from the plain operating point, 2026-12-21): at t = 0 VCMC =
0.90034 V (vdda/2 + 0.34 mV) and the coil's DC current is -0.51 uA; from 3 to 4 us VCMC averages 0.90139 V
(+1.4 mV, falling back from +6 mV once the switching starts: the loop's 40 kHz crossover) and the coil's
mean current is -6.0 uA.

**DC injection** (benches/dcinject.sp's two transients, 51 us, on the same scratch front end, tt,
2026-12-21; readings by benches/dcinject_post.py): 4 mm reading -0.19928 with no DC and -0.19875 with
100 uA pushed into DRV (97.5 uA through the coil into VCMC): a shift of 0.053% FS against the 0.1% row
(6.88% with the divider). VCMC averaged 0.90047 V and 0.90129 V from 20 to 51 us.

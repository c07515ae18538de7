# Integrator 2's loop had 41 deg of phase margin at ss_cold

**Seen.** The first measurement of integrator 2's own loop (review C6; benches/ota.sp, QA transfer, C_21 and
C_22 into C_I2, the comparator as load, `signoff sim` at ss_cold on 2026-12-21) gave PM 40.7 deg at a 258 MHz
crossover (ss_hot 73 deg at 164 MHz).

**Cause.** npx_ota's zero-nulling resistor Rz (2.6 kohm) lies above 1/gm5, so above the Miller zero the OTA's
gain levels out near gm1 (Rz - 1/gm5), about 3 at tt and more at ss_cold. Times integrator 2's feedback factor
(about 0.6) that stays above 1, and the crossover moves up until the output's load rolls it off. Integrator 2's
outputs carry only C_I2 in series with C_21 + C_22 and the comparator's gates, about 0.8 pF, so the crossover
landed among the parasitic poles. Integrator 1, with about 2.5 pF, crosses at 106 MHz with 78 deg.

**Fix.** 1.5 pF MIM on each of integrator 2's outputs (npx_int2), which brings its load near integrator 1's.
Rerun (`signoff sim signoff/nowprox.toml ota --corner ss_cold,ss_hot`, and tt, 2026-12-21): 60.5 deg at 112 MHz
(ss_cold), 80.4 deg at 69 MHz (ss_hot), 77.4 deg at 96 MHz (tt). ss_cold keeps only 0.5 deg over 60: a larger
load, or an Rz nearer 1/gm5 in npx_ota, would give more.

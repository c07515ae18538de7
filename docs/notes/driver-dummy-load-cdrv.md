# Driver: the dummy load without C_DRV (output HD3 at 54.7 dB)

*Built on the branch h2-noise of this repository (commits 6b1d183 to 5c37ffd), not merged into main: with CLK8
fixed against the carrier, C_DRV's lag costs the plate-loss row at ss_hot or ff_cold (docs/notes/noise-cdrv-timing.md).
Main carries no C_DRV.*

**Failure.** With C_DRV (266 pF MIM at drv, npx_afe, the coil-current noise filter of docs/notes/noise-ceiling.md)
in the driver bench's load, the driver's output current (coil plus C_DRV) had HD3 rejection 54.7 dB at 1.2x
drive at tt, against the row's 55 (driver bench at tt, 2026-12-21, commit before 6b1d183 with XCDRV added, run
o_drv_tt). The coil current itself stayed at 59.5 dB.

**Cause.** The replicas drive X through a dummy load of N = 20 units of R_S, so that their drains xr swing as
drv does, scaled by N, and the outputs' V_DS follow the replicas' over the cycle. With C_DRV beside R_S and the
coil, drv no longer swings in phase with the current, and less (the load is 205 ohm and 266 pF in parallel):
the outputs' and the replicas' V_DS differed by a part of the swing in quadrature, and the outputs' channel-
length modulation through their cascodes put a third harmonic into the output current that the loop does not
see.

**Fix.** C_DRV / N across the dummy load, XCXL: 13.3 pF (4 x 40.7 um cap_mim_m3_1, 6600 um2) from xr to x, so
that the replicas' load is again N times the real load's impedance but for the coil's own impedance. The replicas'
current returns to X through it as through the resistors, so I_X and the X loop keep their meaning. Driver bench
(2026-12-21, commit 6b1d183 and later, runs o_drv2_tt and o_drv3_*):

| figure | tt | ss_cold | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| HD3 rejection of the output current, 1.2x (dB) | 57.6 (54.7 without XCXL) | 55.4 | 66.7 | 59.4 | >= 55 |
| HD3 rejection of the coil current, 1.2x (dB) | 60.9 (59.5) | 59.7 | 76.3 | 60.5 | |
| X-loop phase margin (deg) | 54.0 (49.0) | 53.1 | 56.5 | 52.5 | >= 45 |
| output current's phase against -v(car) (deg) | 0.42 (0.58) | 0.57 | 0.19 | 0.45 | <= 1 |

ss_cold keeps 0.4 dB of margin on the output current's HD3; the coil current, which is what moves the reading
(r moves by about 4 h3 u), has 4.7 dB.

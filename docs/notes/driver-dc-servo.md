# Driver: DC output current under mismatch (review C2), servo tried, not landed

**Failure.** Driver bench, five mismatch samples at tt (cell of this branch, no servo; 2026-12-21): idc_ua
246.2, 67.2, 95.7, 103.1, 58.3 (nominal 1.6) against 20 uA in every sample.

**Cause.** The composites' currents I_A and I_B, the flip mirror and the replica/output ratios mismatch; any DC
left in I_X is copied x20 to the coil, whose only DC return is VCMC.

**Servo tried** (scratch copy, not in the cell): a weak-inversion OTA (80 nA a side, 512 um2 devices) compares
drv and prip, each through 1 Mohm / 9.8 pF, and integrates on vsv (40 pF); vsv drives a PMOS (w 4, l 2.4) that
sources about 10 uA into X against two ib units (XDK) out of X, so the X loop moves the output's DC by up to
about +-200 uA. It settles in about a ms, so the driver bench solved its settled state directly (vsv held at
the free value and 5 mV above, one secant step to zero mean OTA current, then every drive-1.0 figure there;
runs 3 and 4 hold vsv there too, since with drv and prip forced the servo sees no R_S drop).

| run (driver bench, 2026-12-21) | idc_ua |
|---|---|
| five samples at tt, no servo | 246.2, 67.2, 95.7, 103.1, 58.3 |
| five samples at tt, servo (integrator 4 pF; the settled DC does not depend on it) | 26.9, 17.7, 9.9, 6.5, 8.5 |
| nominal tt / ss_cold / ss_hot / ff_cold, servo (40 pF) | 7.4 / 14.3 / 5.2 / 7.1 (no servo: 1.6 / 1.2 / 1.4 / 2.0) |

With the servo every driver row held at its corners (phase 0.34 deg at tt, free and held alike; HD3 56.4 to
62.8 dB; loop PM 46.9 to 52.1 deg; supply 0.894 mA at tt).

**Why it is not in the cell.** (1) Sample 1 stays at 26.9 uA, and four times the OTA's device area moved it
only from 28.3: it is not the OTA's random offset. In sample 1's settled state the OTA's inputs differ by
2.7 mV on average while the coil's 26.9 uA makes 5.4 mV across R_S: with the carrier on, the mean of
v(drv) - v(prip) is not R_S times the mean current, an even-order term not traced yet. (2) The servo's own
systematic offset makes the nominal DC worse (14.3 uA at ss_cold, where vsv sits at 0.2 V, near the rail).
(3) With it, the driver bench's noise run fell back to a transient operating point at ss_cold and ff_cold
(ff_cold's pickup_noise_uv read 18.6 uV, a false state), so whole-circuit operating points are at risk too.
(4) Its loop gain is an estimate (unity near 2.5 kHz), not yet a bench figure.

**Next.** Sense the DC where no signal-dependent term enters (the replica chain's xr - x carries the same
R_S-scaled current at X's fixed level), keep vsv mid-supply over the corners (an NMOS injector, or vsv
referred to the mirror's diode level), and add a loop-gain run for the servo before it lands.

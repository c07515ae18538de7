# Driver: bias-line noise into the output gates

**Failure.** In the noise bench (benches/noise.sp, tt, 2026-12-21) a third of the in-band power at the sampler
came through the driver's bias line: XB0 (the ib diode, 17%), npx_bias's core and its output XO1 (13%), then
XB2, XB3, XL1 and XPB1. SNR ceiling 51.7 dB at tt.

**Cause.** Every mirror of the driver (XB1 to XB7, the servos' tails) shared ib, the diode node of XB0, with no
filter: the current noise of npx_bias and of XB0 moved all of them together. Most of it reached the coil through
the error amp's one-sided tail (XB2: half of the tail noise goes into gp), the class-AB pair's sink (XB3 into
gn) and gp's sources (XPB1, XL1 on pbw), all outside the X loop's reach above a few MHz and copied x20.

**Fix.** The mirrors' gates are ibf, ib through 1 Mohm into 9.8 pF (16 kHz); gp's sources and the error amp's
load take pbwf, pbw through 1 Mohm into 9.8 pF to vdda. The devices' own channel noise stays; the shared part
is gone (bias share 15.8% -> under 0.01%). Noise bench at tt: SNR ceiling 51.7 -> 53.4 dB; driver bench at
tt: inoise_pa 263 -> 212 pA/rtHz at 2 MHz, pickup_noise_uv 379 -> 299. Every driver row held at the four
corners (driver bench, 2026-12-21). The bias line now settles in about 60 us after a supply step (five time
constants): a start-up from a supply ramp takes that much longer.

# The driver at fast transistors and 125 C: its error amplifier's load runs out of headroom (issue 19)

**Seen.** At fast transistors, 125 C, low R and C, the whole circuit's reading follows the drive: a +20% step
moves the 4 mm reading by 3.17% of span at 1.62 V (ff_hot_lowv, held readout on the circuit of commit 48d4357)
and by 0.925% at 1.98 V (ff_hot_hiv, held readout of 2026-12-23, one sinc3/32 reading a run; the issue's run of
the same bench, averaged over every settled window, gave 1.49%), against 1. The driver bench there (signoff/nowprox-crossings.toml, row
crossing_driver_hd3, signoff sim of 2026-12-23 and the clean-clone CI run of commit 6f0ffe2): third-harmonic rejection at 1.2x 35.3 dB at ff_hot_lowv and 39.9 dB at ff_hot_hiv,
against 55 (61.0 at tt); X swings 107 and 96 mV peak to peak (15.9 at tt); the X loop's gain at 2 MHz is 22.0
and 28.5 dB (45.3 at tt).

**Cause.** Traced in scratch copies of the driver bench (signoff sim at each corner, 2026-12-23, with a
transient that prints every device's least V_DS - V_DSAT over one 1.2x period):
1. The lvt PMOS outputs (L 0.35) have V_T near 0 at ff and 125 C (9 mV, against 324 mV at tt), so gp, the
   error amplifier's output and the P outputs' gate, comes within 0.10 V of vdda at the class-AB minimum of the
   P current (181 uA at ff_hot_lowv). The error amplifier's load XL1 and the floating pair's source XPB1 (L 4,
   V_DSAT 0.22 V at 125 C with the 50% more current that the constant-gm bias gives at low R and 125 C) then
   sit 112 mV inside triode; gp's conductance rises from 2.6 uS to about 70 uS, and the X loop's gain at
   2 MHz falls by 17 to 23 dB, so the class-AB stage's distortion is no longer corrected.
2. Proof: with XL1, XPB1 and XPB5 alone on a supply 0.3 V above vdda (a scratch copy only), HD3 rejection is
   55.4 dB at ff_hot_lowv and 65.2 dB at ff_hot_hiv, X swings 16.8 and 16.2 mV, and the loop's gain at 2 MHz
   is 41.0 and 48.1 dB, while the P output cascode is still 181 mV in triode at the 1.2x peak and the composite
   cascodes 93 to 113 mV. With the composites alone on the higher supply, nothing changes (36.0 and 39.8 dB).
3. So the fault is the gp node's headroom at the top: no current source from vdda stays saturated within
   0.1 V of it at 125 C. The window of gp is bounded below by the error amplifier's stack and the floating
   pair (ss_cold: 56 + 113 mV of margin, ss_cold with low R and C: 77 mV), so gp cannot simply move down.

**Attempts before the fix (figures are HD3 rejection at 1.2x in dB, ff_hot_lowv / ff_hot_hiv, then tt / ss_cold,
and the X loop's least phase margin in degrees, from the scratch runs above):**
1. gp's sources shorter (XL1, XPB1, XPB5 at L 1.5, 1, 0.7, 0.5, same W): 38.0 / 42.5, 39.4 / 43.9, 39.9 / 44.2,
   39.6 / 43.1. At L 0.5 XL1 is just saturated (-2 mV), but its own conductance cuts the loop's gain at 2 MHz
   at tt from 45.3 to 30.0 dB (tt 56.5).
2. gp lower, by a higher V_T of the P outputs, replicas and their translinear reference:
   - standard-V_T PMOS (widths x1, x2, x3): gp drops by 0.14 V (ss_cold) to 0.5 V (tt); the error amplifier's
     stack and the floating pair go 100 to 370 mV into triode at the slow corners (ss_cold 27 to 29 dB);
   - lvt at L 0.5 and 0.7 (W/L kept): 46.3 / 50.2 and 61.3 / 58.0, but tt 56.8 and 52.5, ss_cold 53.5 and 49.5
     (the P gate capacitance x2 and x4 lowers the loop's gain at 2 MHz, and the floating pair loses its room
     at ss_cold: -80 mV);
   - L 0.5 with gp's sources at L 2 and the N outputs twice as wide: 59.0 / 80.2, tt 55.3, ss_cold 52.5.
3. The error amplifier's drive moved, in part or whole, to gn (mid-rail, with room on both sides):
   - a PMOS fold into gn (XA1's current folded, gp's source XL1 removed): phase margin 0.7 to 31 deg at tt and
     ff_cold (a pole at the fold node), DC output current up to 91 uA;
   - XA2's half, which was dumped into vdda, mirrored into gn (a two-sided amplifier, half the tail current):
     tt 62.6, ss_cold 58.3, ff_cold 63.9, hot 48.8 / 51.3, but phase margin 33.5 deg at tt;
   - the same with 0.4 of the tail, gp's sources at L 2 and the P outputs at L 0.45: 54.3 / 59.2, tt 59.7,
     ss_cold 55.3, ss_hot 65.5, ff_cold 61.7, but phase margin 41.0 deg at tt and 36.6 at ff_cold against 45
     (6 to 11 deg more lag than the unchanged driver near the 54 to 110 MHz crossover, at every class-AB state); a lower
     zero resistor at X (2.9 and 2.3 kohm), a faster mirror and 7.4 pF between gp and gn left it at 32 to 42.
   - half of that mirror's current into gn (the rest of XA2's half dumped as before), P outputs at L 0.5: 56.2 /
     60.0, tt 57.1, ff_cold 59.5, phase margin 46.3 deg at tt, but ss_cold 53.9 dB and 44.2 deg at ff_cold;
     with gp's sources back at L 4 or 0.45 of the tail, the hot crossings fell to 53.7 and ss_cold stayed at
     53.8 to 54.8.

**Fix (fourth cut of spice/npx_driver.spice).** Attempt 3's two-sided amplifier, with three changes found
by sweeping scratch copies of the driver bench at eight corners (signoff sim, 2026-12-23):
- a wider mirror diode (XMD W/L 16 at L 0.5, XMO half its width): with W/L 4 the mirror's V_SG took XA2C's drain
  room; W/L 8 to 16 raised HD3 rejection at tt and ss_cold by 2 to 3 dB and lost no margin (L 1 lost 3 to 4 deg);
- P outputs, replicas and their translinear reference at L 0.6 with W/L 18 (was L 0.35, W/L 12): L 0.6 moves
  gp down at ff and 125 C (less V_T roll-off), and the wider W/L takes back the V_ov at the P peak, so gp does
  not fall at the slow corners (at W/L 12, ss_hot_lowrc fell to 49 dB: XA1 and XA1C in triode);
- the translinear references at 1.4 units (XQP1, XQN1): at one unit the driver drew 0.937 mA at tt against its
  0.9 budget; now 224 uA of idle and 0.892 mA.
The tail stays near the third cut's (58 uA at tt), XL1 carries 23 uA and the floating pair the rest of gp's
current, about 6 uA (gn's sinks less the mirror's 16 uA). Balancing the floating pair's current to 10 uA with
XL1 at its full share cost 5.7 dB at ss_cold at about the same idle (216 uA), and a 3.7 to 4.6 uA pair with 219
to 280 uA of idle left ff_hot_lowv at 54.8 to 55.0 dB (scratch runs): the landed balance is the best seen, not
an optimum.

Driver bench, this circuit (signoff sim of 2026-12-23; HD3 rejection at 1.2x in dB / the X loop's least phase
margin in degrees, the third cut's in brackets): tt 61.6 / 51.2 (61.0 / 49.0), ss_cold 58.0 / 51.7 (56.5 / 47.2),
ff_cold 65.1 / 49.8 (62.1 / 47.4), ss_hot 65.6 / 51.2 (58.9 / 52.2), ff_hot_lowv 56.9 / 46.2 (35.3 / 48.7),
ff_hot_hiv 58.8 / 52.2 (39.9 / 52.6); at the slow crossings with low R and C, which have no driver row,
ss_cold_lowrc 54.9 / 48.2 (54.4 / 47.6) and ss_hot_lowrc 62.0 / 44.9 (53.3 / 48.7). The loop's gain at 2 MHz is
37.3 and 42.3 dB at the hot crossings (22.0 and 28.5) and 42.3 dB at tt (45.3). Driver supply at tt 0.892 mA
(0.880), window at ss_cold 0.8 V (0.65). The bench's loop probe was checked against a break at XA2's gate in a
scratch copy (1 MH from X, 1 F to an AC source; tt, class-AB state 0): crossover 47.5 MHz, phase -125.7 deg,
42.3 dB at 2 MHz, against the bench's 46.8 to 60.2 MHz, -128.7 to -126.5 deg and 42.4 to 50.9 dB over its five
states.

**Whole circuit (make crossings, held, 2026-12-23, this circuit).** ss_cold_lowrc: span 59.8% FS, drive step
0.776% of span (0.955% before), met. ff_hot_lowv: span 54.8% FS; 4 mm readings -0.385 / -0.397 / -0.399 at 0.8 /
1.0 / 1.2x, drive step 2.14% of span (3.17% before), missed. ff_hot_hiv: span 54.7% FS; 4 mm -0.396 / -0.406 /
-0.401, drive step 1.70% (0.925% before, from one sinc3/32 reading a run), missed; trim residual 0% of span (the
no-target reading -0.498 with and without C_FT), met. At the locked corners (readout bench, signoff sim of
2026-12-23) the drive step is 0.431, 0.562, 0.412 and 0.766% of span at tt, ss_cold, ss_hot and ff_cold.

**Left: the drive step at ff and 125 C is not the driver's.** The driver bench at 0.8, 1.0 and 1.2x (scratch
deck, 2026-12-23) gives HD3 -67.6 / -62.7 / -56.8 dBc and a coil phase of -0.37 / -0.31 / -0.28 deg at
ff_hot_lowv, -65.9 / -63.4 / -58.7 dBc and -0.05 / 0.03 / 0.07 deg at ff_hot_hiv, against -60.2 / -60.7 / -61.6
dBc and 0.20 / 0.27 / 0.32 deg at tt. With the driver replaced by an ideal transconductor (i = -10 mS times the
carrier's AC part, R_S kept; scratch copies of the held readout runs), the 4 mm readings are -0.398 / -0.406 /
-0.406 at ff_hot_lowv and -0.406 / -0.412 / -0.417 at ff_hot_hiv: 1.45% and 1.13% of span, against -0.2059 /
-0.2058 at 1.0 / 1.2x at tt (the tt run at 0.8x gave no reading: its phase A was not periodic at cycle 93).
Run for 80 us at ff_hot_lowv with the ideal transconductor, the mean of seven sinc3/32 windows is -0.3975 /
-0.4021 / -0.4061, a step of 0.84% of span that falls with the drive like an additive term in one of the two
sampled signals, while successive windows of one run differ by up to 0.0049 FS (0.9% of span): the row's single
first reading carries that scatter. So a block other than the driver moves the reading with the drive at ff and
125 C, by about 0.8% of span; it is not traced. ss_cold_lowrc's
HD3 rejection stays below 55 dB, as before (54.9); ss_hot_lowrc's loop margin is 44.9 deg and its DC output
current 15.6 uA (48.7 deg, 5.8 uA before); no row covers those crossings' driver figures.

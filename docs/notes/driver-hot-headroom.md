# The driver at fast transistors and 125 C: its error amplifier's load runs out of headroom (issue 19, open)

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

**Attempts (none landed; figures are HD3 rejection at 1.2x in dB, ff_hot_lowv / ff_hot_hiv, then tt / ss_cold,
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

**State.** The driver is unchanged. The mirrored two-sided amplifier of attempt 3 came closest, with every
figure within about 1 dB or 1 deg of its row but never all at once: ss_cold's HD3 follows the loop's gain at
2 MHz (41.4 dB now, 35.9 to 37.4 in the closest variants), which the P gate's capacitance and the lower tail
take, and the mirror's phase costs the margin at ff_cold. With the mirror replaced by an ideal current-
controlled source (a scratch copy), the closest variant's margin is 48.8 deg at tt and 47.6 at ff_cold (46.3
and 44.2 with the mirror; 49.0 and 47.4 on the unchanged driver): the mirror node costs the whole of that
variant's lost margin, though its HD3 at tt then fell to 55.2 dB. Next: the mirror node made faster (less
capacitance on it: its gates and XA2C's drain), then the loop's gain at ss_cold. The driver bench at the two
slow crossings with low R and C, which have no row, gives 53.3 dB (ss_hot_lowrc) and 54.4 dB (ss_cold_lowrc)
on the unchanged driver. The rows that show the fault stay: crossing_driver_hd3 (CI) and the held readout's
and trim bench's rows at ff_hot_hiv (held/nowprox-crossings.toml).

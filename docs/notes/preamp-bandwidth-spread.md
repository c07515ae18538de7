# Preamp: bandwidth spread over corners (open)

**Symptom.** Phase lag at 2 MHz 7.95 deg (ff_cold) to 11.64 deg (ss_hot): spread 3.7 deg against
3 deg; -3 dB frequency 11.5 to 18.6 MHz against the 10 to 15 MHz window (ff_cold 24% over).

**Cause.** The lag is atan(2 MHz / f_c) with f_c = beta gm1 / (2 pi C_L). At a given current the
input pair's gm/Id falls from 26 (-40 C) to 17 (125 C). A current that rose as T would cancel it,
but any on-chip PTAT reference divides by a resistor whose corner (+-14%) goes with the slow process
(res high at ss): the Widlar source used here gives ss_hot only +3% current over tt. f_c spans 1.47:1
(9.7 to 14.3 MHz). The coil's resonance with C_IN (about 35 MHz) then lifts the -3 dB frequency to
1.2 to 1.3 f_c. With f_c >= 9.4 MHz needed for lag <= 12 deg at ss_hot, ff_cold cannot stay under
15 MHz.

**Tried.** Plain mirror of ib (estimated from the input device alone: f_c spread about 1.47); Widlar in weak inversion, a Widlar fed back
on itself (constant-gm: ss_hot no faster, ss_cold 30% slower); MOS load capacitors instead of MIM
(removed the +-11% capacitor corner: kept).

**Choice.** Lag <= 12 deg everywhere (it lets the plate's in-phase loss term into the sample) ranks
above the upper edge of the window, which is there for noise bandwidth: at ff_cold the noise density
is 2.13 nV/rtHz, so 2.13 x sqrt(18.6 MHz) stays below 3.5 x sqrt(12 MHz).
A reference current proportional to T without a resistor's corner (or constant-gm from npx_bias with
a resistor that does not track the process corner) would close both.

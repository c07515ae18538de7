# Nowprox datasheet (preliminary)

Ratiometric eddy-current proximity front end, SKY130, 1.62 to 1.98 V, -40 to 125 C. Every figure here names
the run that made it; figures from block benches are schematic simulations (no layout yet).

## Pins

| pin | kind | what |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V |
| car | input | 2 MHz carrier, AC-coupled inside; 0.1 V peak gives 1 mA peak coil current at tt |
| clk8 | input | 8 MHz clock, rising edges at the coil current's zero crossings and peaks (the phase aligner finds which is which) |
| rst_n | input | low: phase logic and integrators cleared; the aligner locks within two carrier periods of its rise |
| trim4..trim0 | static inputs | feedthrough trim code, sign-magnitude: trim4 = sign, trim3..trim0 = magnitude |
| prip | analog | to the primary coil; the coil's other end goes to vcmc |
| vcmc | analog | coil return and the modulator's common mode, vdda/2 from 2 x 4.4 kohm; decouple with 10 nF to vssa |
| pup, pun | analog | the pick-up coil's two ends (biased on chip) |
| bs | output | bitstream, 4 MHz; its mean is the reading r, from -1 to +1, rising as the target nears |
| drv | test | the driver's output ahead of the on-chip 200 ohm sense resistor; leave open |

## Feedthrough trim

The capacitance between the primary and the pick-up coil (C_FT: the spirals' overlap and the board traces)
couples the primary's own voltage into the pick-up, 90 degrees from the coil current like the signal, and
shifts the reading. A 5-bit capacitor array on the first integrator, set by the trim pins, cancels it. One
step is about 0.18% FS (22 fF x w L1 / (2 C_REF R_S)); the range is +-15 steps.

Procedure (no reading of the chip is needed):
1. With the board unpowered, short each coil on itself and measure the capacitance between the two coils with
   an LCR meter at 100 kHz: C_FT.
2. Set the trim pins to the code of the row of the table below that holds C_FT.
3. Optional check: with no target, the reading with that code should equal, within half a step, the reading of
   the same board with the coupling removed; this is possible only on a test fixture, and is what the project's
   trimsearch bench does in simulation.

TRIMTABLE

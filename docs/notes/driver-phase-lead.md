# Driver: phase spread over the corners

**Failure.** Phase of i to -v_CAR from -0.11 deg (ff_cold) to -0.70 deg (ss_hot): spread 0.59 deg (row 0.5).

**Cause.** Two lags that grow at the slow corners: the composites (gate coupling, flip mirror; 0.30 deg of
spread) and the X loop's quadrature error (0.21 deg). The loop's part comes from gp's conductance (about 10 uS
at ss_hot, mostly the amp's load sources) which puts a pole near 1.3 MHz, so T at 2 MHz is far from -180 deg.
Longer or cascoded loads did not help (more capacitance at gp, or no headroom at ss_hot).

**Fix.** A lead that scales as 1/Gm: 0.5 pF from car into X through 50 kohm adds a constant quadrature current,
so its share of I_X is largest where Gm is smallest (slow corners). Phase +0.07 to +0.50 deg, spread 0.43 deg.
It evens out corners that move Gm and speed together (the four rows' corners); a slow corner with a high Gm
would not be corrected.

# Driver: HD3 from the class-AB stage's transconductance

**Failure.** HD3 -48 to -53 dBc at 1.2x (second cut), with the composites at -60 to -65 dBc.

**Cause.** The replicas' current was distorted, not I_X: X carried a 3rd harmonic (12 % of its fundamental),
which is what gp needs to drive a class-AB pair whose gm moves 2 to 3x over the cycle (replicas idle at 10 uA
in moderate inversion, 60 uA at the peak). Its current into X's compensation network is lost from I_rep.

**Fix.** Outputs, replicas and translinear references 3x narrower (P W/L 12 at L 0.35, N W/L 2.6 at L 0.22),
so they idle in strong inversion, and the idle raised to about 250 uA at tt: gm_p + gm_n moves less, and the
smaller gates let the loop's crossover rise. HD3 -56.5 to -63 dBc. What was tried and dropped:
- N = 30 with the composites' I0 scaled down (to save 90 uA): the replicas' share of the gate capacitance fell
  and HD3 rose by 7 dB.
- Wider N mains (better headroom at ss_hot): the N side's gm at its peak set a phase margin of 42 deg; a short
  N main (L 0.22, its gm saturates at the peak) and 5 pF between gp and gn (was 2 pF) keep it above 48 deg.

# The trim bench's runs broke at looser simulator tolerances

**Seen.** In the clean-clone run of commit e4a5760 (2026-12-21) the trim bench, at chgtol 1e-13 and reltol 2e-3
(benches/difference_tolerance.inc), lost runs: in mismatch samples 1 and 3 the phase logic relocked in the
middle of a run (integrators' reset high again at 11.1 us in sample 1; phase A then has one 374 ns cycle and the
post script refuses the run), sample 2 read -0.752 with no target and a span of 10%, and at ff_cold the span
runs gave no span.

**Cause.** The looser charge tolerance lets a time step grow across fast logic and latch transitions; a latch
then resolves wrongly in the simulator. Rerun at default tolerances (scratch copies of those runs of the CI's
decks), the same die of sample 1 ran 27 us without a slip and sample 2 read -0.328, as the other samples do.

**Fix.** Not made yet: the looser tolerance stays in the trim bench only because the sign-off would otherwise
come near its 120-minute limit; it is listed as known wrong (signoff/pending: ci_tolerance, trim, trim_mismatch,
trim_same_die, trim_dc_t0). It goes once the whole circuit simulates faster (docs/notes/sim-speed.md).

# The model bench gave no figure at ss_cold: its first operating point failed

Seen: in the clean-clone CI run of 774391e the model bench failed at ss_cold only: "source stepping
failed", then "Transient op failed, timestep too small" on the body node of a triode finger in
node 3's pair (the first operating point, before the master's transient), so the row
model_band_edge had no value there and the sign-off ended in FAIL.  The same deck had converged at
ss_cold before the load units became one instance of multiplicity n (notes/sim-unit-multiplicity.md).
Cause: the bench asked ngspice for source stepping before its pseudo-transient (optran 0 0 1); at
ss_cold the stepping failed and left a start from which the pseudo-transient failed too.  The held
benches never ask for source stepping (optran 0 0 0) and converged at every corner in that run.
Tried on that run's ss_cold deck, first operating point only: 10 ns pseudo-transient steps with
source stepping, no source stepping at 50 ns or 10 ns, and no Newton iterations at all: each
converged.  No source stepping for every operating point of the bench was tried at every corner:
one of the DC sweep's points at ff_cold then ran for over 10 minutes (stopped).
Fix: the first operating point without source stepping, as in the held benches; after the master's
run, the later ones with it, as before.  The master's balance is the same within 0.07 mV at tt,
ss_hot and ff_cold against that CI run.
The bench's edge error moved with it: 0.16 / 0.48 / 0.11 / 2.97 % (tt, ss_hot, ss_cold, ff_cold)
against 0.004 / 0.35 / none / 0.02 % in the CI run.  The transistor ladder's |H| at ff_cold moved by
at most 0.09 dB (0.026 dB at DC; the pseudo-transient's end state, which starts from what the
analyses before it left, against the same circuit), and at ff_cold the ripple band's end sits where
the response comes back to the ripple's lower bound, so that 0.09 dB moved the transistor edge from
1.831 to 1.775 MHz while the model's stayed at 1.83.  The edge rule's sensitivity there is the
specification's rule; the spread is the simulation's own uncertainty on this figure at ff_cold.
Run: signoff sim signoff/hound-ladder.toml model -j 4 (every corner) on this change, against the
CI run of 774391e; dev decks from its ss_cold and ff_cold run.sp.

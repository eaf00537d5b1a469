# The sign-off ran past CI's time with the lock bench without bypass

Seen: the clean-clone .ci/run of commit 1707de9 took 143 minutes and ended SIGNOFF FAIL: the model
bench gave no value at any corner (over 30 minutes a run), dr and lock none at ff_cold (over 60).
ac runs took 12 to 17 minutes each with 8 at once; lock runs about 35.
Cause: the lock bench without bypass costs 1.6 times the CPU (23 CPU minutes against 14 at tt),
on a sign-off that already took about 60 minutes; dev simulations ran on the same cores during
that run and slowed it further.  Tried on a dev deck: method=gear (2.3 times slower), KLU (far
slower, sub-ns steps), tstep 10 ns (5 % faster).
The next CI run, on the landed tree itself (which had passed in 60 minutes), was stopped at
120 minutes: the same work takes up to twice as long from one run to the next.
Fix: ngspice's xtrtol = 7 for every run (notes/sim-xtrtol.md) takes about 45 % of the iterations
out of every clocked transient.  A model bench on the held whole circuit (its blocks beside it in
the same deck) was tried and dropped: it took 35 minutes at tt (beside two other runs), since each of its ten
later operating points and six .noise runs solves the whole circuit again; the model bench keeps
its master-alone transient (signoff/pending: model_held_reference).
Run: .ci/run on a clean clone of 1707de9, 8 cores; the CI run after it; dev decks at tt.

## Second cut (the landed CI of 5e25272 took 107 minutes)

Seen: the clean-clone run of 5e25272 passed but took 107 minutes, over the issue's 90 and the
project's 60.  One bench at tt, 8 at once: ac 460 s, im3 722 s, dr 971 s, lock 914 s, power
414 s, model 806 s, master 98 s.
Cause: the whole-circuit transients (held ac, im3, dr, power, lock) load 507 transistors at
about 66 steps a clock period; im3 and dr ran 20 us transients (10 us to settle and two 5 us
periods of the 200 kHz two-tone grid); the model bench solved every DC-sweep point by a
pseudo-transient (notes/model-dc-sweep.md).
Fix: parallel units as one instance of multiplicity n (notes/sim-unit-multiplicity.md), 50 ns
start steps, the model bench's master pinned at its balance, and im3 and dr on one whole 5 us
period after the 10 us settle (15 us): the second period moved the figures by 0.04 to 0.09 dB at
tt.  One bench at tt, 8 at once: ac 344 s, im3 539 s (20 us), dr 639 s (20 us), lock 668 s,
power 325 s, model 503 s, master 115 s.  Tried, no gain: abstol, vntol, chgtol, itl4; KLU far
slower; a 20 ns maximum step in the held transient (tran 5n 23u 0 20n: 93.2 s against 93.4 s for
the ac bench at tt, two runs at once, and its held vtune 3.5 mV off).
Run: `signoff sim` at tt, --samples 0, on 5e25272 and on this change (the 15 us transients
after it); the clean-clone CI of this change gives the whole time.
The clean-clone .ci/run of 774391e (this change and the two after it) took 19.4 minutes here
(sign-off 1127 s; ac 98 to 227 s a run, dr 201 to 494, lock 202 to 446, model 116 to 205).  Much of
that is the machine: on this one the ac bench at tt took 93 s with two runs at once, 98 s with
four and 107 to 112 s with eight, against 344 s for the same tree, eight at once, on the machine
of the survey above.  So CI's own machine can take three times as long as the figures here.

Seen again after the cell rework: the clean-clone .ci/run of 1b5045d took about 120 minutes here,
the sign-off 7132 s, over the project's 60-minute bound and at CI's 120-minute stop.
Cause: every held bench (ac, im3, dr, power) and the lock bench run a clocked lock transient of the
whole circuit: about 24k time points in 23 us at about 5 Newton iterations each, 70 % of it device
evaluation (ngspice rusage, ac deck at tt, 2 us: 2072 accepted and 432 rejected points, 11766
iterations, load 52 s of 75 s with eight runs at once); the ac bench runs it 34 times (four
corners, 30 samples), 9 to 11 minutes each. KLU in place of Sparse 1.3 gave no gain (65 s against
60 s for the same 2 us).
Fix: not found yet. The held benches' transients can shorten once the loop locks within 20 us at
every corner (the loop rework); until then r9_signoff_time stays on signoff/pending.

Third look (this session): on this machine one held ac run took 234 s alone at tt and 240 s with
four at once (three mismatch samples beside it), 24254 accepted time points and 136633 iterations
in the 23 us transient; eight copies of a 2 us piece at once took 1.3 times one alone. Removing the
ladder from that piece cut its time by 63 % with the same time points: the master and the loop set
the steps, the ladder's devices cost the evaluations. Tried on the held transient: chgtol = 1e-13
and 1e-12 (1.5 and 1.8 times fewer iterations) moved the held vtune by -6.8 to +5.2 mV, a bias in the
master's balance, not noise of an unsettled loop (the same -6.8 mV at tt with the loop settled), and
one ss_cold hold operating point failed: not taken. The clean-clone CI of 58e4779 (the finger
buffer and the joined integrator) took 42.5 minutes here, sign-off 2503 s, with the same benches,
samples and transients as the 120-minute run of 1b5045d; that run's extra time is not explained by
any bench measured here (signoff sim runs of 055b541, 1b5045d's circuit, today: at tt with seven at once
ac 197 s, im3 338, dr 377, power 222, model 384, master 298, lock 393; ac at the other corners 325 to
435 s with eleven at once); a slower or loaded machine
would account for it (the kit notes see a factor of up to 3 between machines), but that is not shown;
r9_signoff_time is off the pending list on the 42.5-minute run.

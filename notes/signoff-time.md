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

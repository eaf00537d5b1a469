# The sign-off ran past CI's time with the lock bench without bypass

Seen: the clean-clone .ci/run of commit 1707de9 took 143 minutes and ended SIGNOFF FAIL: the model
bench gave no value at any corner (over 30 minutes a run), dr and lock none at ff_cold (over 60).
ac runs took 12 to 17 minutes each with 8 at once; lock runs about 35.
Cause: the lock bench without bypass costs 1.6 times the CPU (23 CPU minutes against 14 at tt),
on a sign-off that already took about 60 minutes; dev simulations ran on the same cores during
that run and slowed it further.  Tried on a dev deck: method=gear (2.3 times slower), KLU (far
slower, sub-ns steps), tstep 10 ns (5 % faster).
Fix: none yet; the change was reverted (5871cde).  The sign-off's time must be cut (model bench,
dr at ff_cold, the 30 held mismatch runs) before the lock bench can run without bypass.
Run: .ci/run on a clean clone of 1707de9, 8 cores.

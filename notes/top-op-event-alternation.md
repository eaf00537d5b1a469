# The whole circuit's operating point alternated with the logic without end

Seen: with the reworked tuning loop wired into hound_ladder, the lock bench stopped before its
transient at tt: first "Transient op failed, timestep too small" on the second operating point,
then, with source stepping first, "Too many analog/event-driven solution alternations" with
convergence problems at the logic's inputs dhi, dlo and dcmp (15 operating points, each found by
the pseudo-transient after source stepping failed).
Cause: XSPICE takes the analog operating point again whenever an event node changes after it. The
pseudo-transient is a transient from zero: on its way the window and sign comparators' outputs
cross the logic's input threshold, so every operating point found that way changes the logic's
inputs and asks for another. Only an operating point found by Newton iteration (gmin or source
stepping) ends the alternation. In reset vti is tied to vpreset, so the sign comparator starts at
its trip point, which makes the start no easier.
Fix: the whole-circuit decks (lock, power, and the held benches through hold.inc) take the
operating point with gmin stepping and source stepping before the pseudo-transient
(`optran 0 1 1 50n 20u 0`); at tt dynamic gmin stepping converged at once. The held benches'
hold_err_mv and finger_err_mv rows, and the lock bench's drift_mv, check the result.
Run: lock, power and ac benches at tt (signoff sim ... --corner tt --samples 0 -j 1).
Later: the design now keeps the logic's inputs off their thresholds at the operating point (vti
resets to vprl, 2.5 mV under vpreset: notes/preset-buffer.md), but the pseudo-transient alone
still failed ("timestep too small", first steps) on the reworked circuit, so gmin and source
stepping stay first.  With bypass (the sign-off's global option) gmin stepping "completed" at
points with vbn at 10 mV and the held benches' hold and finger rows failed (ac at tt: hold_err
-4.8 mV, finger_err 661 mV); the whole-circuit decks (lock, power, and the held benches through
hold.inc) now run without bypass: ac at tt then gives hold_err -0.03 mV, finger_err 0 mV, in
171 s (dev runs of this session).

Seen again with the finger lines' buffer (finger_buf) in: the lock and ac benches at ss_cold stopped
with "Too many analog/event-driven solution alternations" (convergence problems at dcmp, dlo, dhi):
gmin and source stepping no longer converged there, so every operating point came from the
pseudo-transient, and each one moved the comparators' outputs on its way.
Fix: tune_ctrl_cosim passes cmp, hi and lo to the logic multiplied by en (over vdd): with en low, as at
the start of every whole-circuit deck, the logic's inputs stay 0 whatever the pseudo-transient does,
and the logic, held in reset by en, ignores them anyway. The lock deck at ss_cold then took two
operating points and started its transient (dev run by hand).

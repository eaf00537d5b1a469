# The co-simulated logic halved ngspice's time step for the whole circuit

Seen: a 4 us whole-circuit transient at tt took 11 675 time points (180 a clock period) and 43 792
iterations; `.option trtol=20` changed nothing at all, and the log said "Reducing trtol to 1 for
xspice 'A' devices".
Cause: ngspice lowers trtol, the truncation-error control of every analog device, from its default 7
to 1 for the whole circuit when any XSPICE device is present; here that is only tune_ctrl's d_cosim.
The analog circuit was stepped about 7 times more finely in truncation error than SPICE's default.
Fix: the sign-off's [spice] init sets `xtrtol = 7` (ngspice's override of that rule), so the analog
circuit keeps the default.  Same 4 us deck: 4 932 time points, 23 097 iterations.  23 us lock
transients at tt against trtol = 1 (dev decks, no other change):

| bypass | trtol | vtune, mean 21-23 us | ripple, last 2 us | lock | CPU |
|---|---|---|---|---|---|
| off | 1 | 1.24866 V | 0.82 mVpp | 8.49 us | 610 s |
| off | 3 | 1.24732 V | 0.54 mVpp | 8.74 us | 457 s |
| off | 7 | 1.25281 V | 0.71 mVpp | 8.50 us | 354 s |
| on | 7 | 1.25159 V | 4.60 mVpp | (wander) | 232 s |

The settled vtune moves by -1.3 to +4.2 mV with the time-step control (about 0.8 % of G at most):
that spread is the simulation's own uncertainty on the held vtune, the same size as bypass's
(notes/sim-bypass.md), and it stays on signoff/pending (held_bench_bypass).
Run: dev decks built from the ac bench's run.sp at tt (tran 5n 4u and 23u, `rusage all`).

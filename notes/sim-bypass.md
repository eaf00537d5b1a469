# ngspice's bypass made vtune wander by the size of the lock window

Seen: a whole-circuit lock transient at tt (dev deck, 18 us) with `bypass=1` (the sign-off's
[spice] option) had vtune wander 2.3 mVpp (250 ns means) and 4.4 mVpp raw over its last 2 us, at
0.5 to 2 MHz, with no clock-related pattern; it settled at 1.2526 V.  The same deck without bypass:
0.06 mVpp of wander, 0.8 mVpp raw, settled at 1.2488 V; with bypass at reltol 1e-4: 1.2511 V, 0.2
mVpp of wander, 9.7 minutes against 6.4.
Cause: with bypass a device whose terminal voltages moved less than the tolerance keeps its old
currents; the loop integrates the master's X error, so those small current errors add up on vtune
as a random walk, and they shifted the mean X+ - X- by 1.6 mV (0.0 without bypass), so the loop
settled 3.8 mV high (about 0.8 % of G, from the gm_pair's 0.2 %/mV).
Fix: the lock bench runs with `.option bypass=0` (its figure is read against a 2 mV window).  The
held benches keep bypass for the sign-off's time (1.5 times the CPU without it, with xtrtol = 7,
notes/sim-xtrtol.md): their held vtune carries that error (signoff/pending: held_bench_bypass).
Run: dev decks of the lock bench's circuit at tt (18 us, more nodes saved), then the lock bench at
tt (signoff sim, without bypass): lock 8.49 us, ripple 0.80 mVpp, 23 CPU minutes against 14.

# Parallel unit cells cost a fifth of every whole-circuit transient

Seen: the held benches' clocked transient spent 65 % of its time loading devices (`rusage all`:
44.7 s of 69.3 s for 5 us at tt), and the sign-off's CPU is mostly those transients (one at tt:
ac 460 s, power 414 s, lock 914 s, at 8 runs at once).  507 transistors in all, 307 of them in the
ladder; 112 of those were the 28 gm_load units, placed one instance a half cell (7 on node 1, 11 on
node 5), and node 5 had five identical gm_pair instances side by side.
Cause: identical units in parallel between the same nets were each a separate set of devices,
each loaded, bypass-checked and stamped at every iteration, with two inner nodes a load unit.
Fix: gm_load and gm_pair take n, the number of units in parallel; every device in them has
m = mult = n (the kit's mismatch divides by sqrt(l w mult), so the draw is that of the mean of n
units, as drawn).  Each node has one load instance, node 5 one gm_pair of n = 5, the master one
load of n = 2: 371 transistors, 46 fewer nodes.  The model reads n as the cell's multiplicity.
Same operating point (every common node within 0.3 mV, on a clkgen gate's inner node), and a 5 us
transient at tt took 41.0 s against 50.1 s (29 246 against 29 397 iterations; both beside one
other run).  The start's pseudo-transient operating point takes 50 ns steps over its 20 us in
place of 10 ns: 4 s against 13 s, the same operating point within 1 mV.
Run: dev decks built from the power bench's run.sp at tt (tran 5n 5u, `rusage all`).
Whole benches at tt, before (5e25272) and after (this change plus the 50 ns start steps and the
model bench's pinned master), 8 runs at once: band edge 1.97826 / 1.97565 MHz, ripple 0.850 /
0.850 dB, attenuation 57.33 / 57.38 dB, IM3 -44.03 / -44.22 dBc, DR 50.92 / 50.87 dB, lock
8.745 / 8.745 us, power 3.788 / 3.788 mW.  The master bench's balance moved from 1.2421 to
1.2470 V (chop effect 2.35 to 2.71 %) with its operating point unchanged: the transient's
step-to-step spread, of the size notes/sim-xtrtol.md measured, not a change of the circuit.
Run: `signoff sim` at tt of each bench, --samples 0, on 5e25272 and on this change.

# clkgen: the chopper's edges against the master's sample-and-hold window

Seen: the master's balance moved 1.2 % between chopping on and off at tt with the chopper's edges
6 ns before phs (a ramp of its own, tau 12.5 ns), against 0.4 % with them inside phs; on the one
20 ns ramp the edges fell 0.86 to 0.89 of the way through ph2 at ss, 2 ns before its end, and the
effect there was 0.9 to 2.2 % (master bench, dev runs of this session).  The ph2-to-ph1 gap was
0.39 ns at ff_cold (res and cap low).
Cause: a chopper edge swaps the replica's gates between the two hold capacitors and shares their
charge (0.15 pF of gate against 1 pF); until the sample-and-hold closes again the replica works on
the shared values.  The chopper's AOIs trip near an nMOS threshold of the ramp, then a latch,
buffers and a 1.3 ns non-overlap follow: at ss that chain took 10 ns longer than phs's inverter.
Fix: one skewed inverter (nMOS 2 um against pMOS 0.42 um) takes r's crossing; phs, fd's end and the
chopper's AOIs all start from it, so the edges follow phs's start by 2.0 to 3.9 ns and leave phs
10 ns or more to restore the gates; ph2-side non-overlap RC l = 27 -> 36.
Run: clkgen bench, dev runs of this session: gap ph2->ph1 1.20 / 1.88 / 1.72 / 0.68 ns (tt, ss_hot,
ss_cold, ff_cold), phs_to_chop 2.6 / 3.7 / 3.9 / 2.0 ns; master bench chop effect 0.78 / 0.75 /
1.45 / 0.50 % (the row asks 0.3: still open).

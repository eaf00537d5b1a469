# The loop OTA at twice its bias: its bench's operating point fails at ff_cold

Seen: with the new cell the lock at tt took 33.5 us (lock bench, dev): the search ends at code 7
with vtune 64 mV from its final value, and the fine loop closes that with a time constant of about
five chop periods (it moves about 0.2 of its error a period). The loop OTA's bias doubled (ib_ota
10 uA, Gm 29 uS at tt against 15) would bring that near 0.4. The loop_ota bench then read, at
ff_cold only, an operating point with 12.8 mA in the OTA, Gm 1e-8 uS and 237 mV of offset at its
1.2 V output level; the same deck run by hand without the sign-off's start-up file gave 18.9 uA
and 32.7 uS: the difference is ngspice's HSPICE-compatibility mode (ngbehavior=hsa), under which
Newton from the previous level's point lands on a false solution.
First fix, not taken then: ib_ota stayed 5 uA, and the lock row stayed pending.
Fix: the bench's servo input clamped to +-0.5 V (`ef ... max(-0.5, min(0.5, ...))`),
which any real input stays inside; the loop_ota bench then reads at ff_cold Gm 32.2 uS, 18.9 uA,
offset 0.12 mV, and at tt 28.9 uS, 18.9 uA. ib_ota is now 10 uA (the bias block's xp2 at W = 4).
The lock bench (dev, tt and ff_cold): lock 21.5 us at tt (33.5 before), code 7, ripple 2.76 mVpp;
32.5 us at ff_cold, code 2. The lock row still misses: the rest is the loop rework's (R33: buffered
finger lines, an explicit MIM on vtune and the Gm sized against it at every corner).
Run: loop_ota and lock benches through signoff sim at tt and ff_cold (--samples 0), dev.
Still open: with the clamp the bench lands on a false solution at ss_cold instead (10.3 mA in the
OTA, Gm 7e-9 uS, 396 mV of offset; clean-clone CI of 1b5045d), while the same OTA in the lock bench
at ss_cold locks in 13.5 us. The bench's start (its sweep of output levels, each op from the last)
is the first suspect; rows loop_ota_offset and loop_ota_current stay pending with that figure.

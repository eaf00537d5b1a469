# The loop OTA at twice its bias: its bench's operating point fails at ff_cold

Seen: with the new cell the lock at tt took 33.5 us (lock bench, dev): the search ends at code 7
with vtune 64 mV from its final value, and the fine loop closes that with a time constant of about
five chop periods (it moves about 0.2 of its error a period). The loop OTA's bias doubled (ib_ota
10 uA, Gm 29 uS at tt against 15) would bring that near 0.4. The loop_ota bench then read, at
ff_cold only, an operating point with 12.8 mA in the OTA, Gm 1e-8 uS and 237 mV of offset at its
1.2 V output level; the same deck run by hand without the sign-off's start-up file gave 18.9 uA
and 32.7 uS: the difference is ngspice's HSPICE-compatibility mode (ngbehavior=hsa), under which
Newton from the previous level's point lands on a false solution.
Fix: not taken: ib_ota stays 5 uA, and the lock row stays pending with its figure. The loop's gain
a chop period is the loop rework's (R33: buffered finger lines, an explicit MIM on vtune and the
Gm sized against it at every corner), with the bench's start made robust first.
Run: loop_ota bench at the four corners through signoff sim, and its run.sp by hand with and
without SPICE_USERINIT_DIR set to the sign-off's start-up file, dev.

# vtune rippled 2.7 mVpp from the transfer switch's own charge

Seen: the lock bench at tt (loop OTA at 10 uA) read ripple_mvpp = 2.70 over the last 2 us and a lock
time of 21.5 us; the lock time hung on the ripple, not on the settling (vtune's one-microsecond
means were within 0.4 mV of V_final from 22 us on). In the last microsecond vti sat 1.6 mV above
vtune; when xfer closed both fell to 0.83 mV under V_final, and when it opened vtune rose 1.1 mV and
decayed back over about 0.4 us (the master's 100 kOhm, 2 pF gate filter on vtm).
Cause: xtx, a 5 + 5 um transmission gate at vtune near 1.57 V, where only its pMOS conducts: its
channel charge (about 5 fC) and overlap move vtune and vti by about 1 mV at each edge of the
one-clock transfer, once a chop period. The once-a-period transfer (architecture, tuning loop: the
chop halves' charge reaches vtune once a period) was meant to keep the replica's chopped offset off
vtune; on vti that offset is only a 0.35 mVpp triangle on 2 pF at tt.
Fix: tune_ctrl holds xfer at 1 through the whole fine loop, so the integrator works on vti and
vtune together and the switch never moves in it; the chopped offset's triangle falls with the
whole capacitance. Lock bench, same circuit otherwise (dev, lock at every corner): ripple 0.13 tt,
0.16 ss_hot, 0.10 ss_cold, 0.19 ff_cold mVpp; lock 17.9 / 26.9 / 11.5 / 9.9 us. The loop's gain a
chop period, from vtune's one-microsecond means: 0.27 tt, 0.16 ss_hot, 0.45 ss_cold, 0.65 ff_cold;
ss_hot misses the 20 us lock on that gain (loop_rework: the finger lines off vtune, R33).
The tune_ctrl bench's row tune_ctrl_xfer now reads xfer's lowest level through the fine loop, and
the logic's own bench checks that xfer rises and falls with track.
Run: signoff sim lock at tt, ss_hot, ss_cold, ff_cold with xtx on track (the same as xfer held),
before and after; the waveforms of vtune and vti at tt over 38 to 39 us.

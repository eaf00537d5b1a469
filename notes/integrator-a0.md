# Integrator DC gain below the plan

Seen: the first node bench (node 2, two half cells, 2 MOhm sense a side) gave A0 = 26.7 dB at tt;
R2 asks for 40 dB.
Cause: the input pairs' drains alone (degenerated lvt devices, L = 0.5 um) load a half-cell node with
about 1.4 uS, more than the sense resistors' 0.5 uS.
Fix: an nfet_01v8_lvt cascode on every pair (gate vbnc, 1.33 V at tt), and 8 MOhm of sense a side.
Run: benches/integ.sp at tt: a0_db = 38.2 with 4 MOhm, 40.1 with 8 MOhm (the cells alone: 41 dB).
Open: met at tt by 0.1 dB; the other corners are measured by the sign-off (integ_a0 row). The
ladder's capacitors are sized for the measured A0 at tt (predistortion), so the band edge and
ripple rows hold at tt; the next step is source-follower sensing or a larger G on node 2.

## The degenerated cell without the nMOS cascode (40 uA a side a half cell)
Seen: with the cascode gone (the stack has no volts for it) node 2's A0 fell to 30.3 dB at tt
(L = 1 pair, G 52 uS at the bench's vtune): the pairs' gds (6.7 uS a device) divided by
1 + gm R_t / 2 (about 13) still loads the node with 1.0 uS for two pairs, beside the loads' 0.4 uS and
the sense's 0.125 uS.
Attempts (integ bench at tt, dev): pair L = 1: 30.3 dB, phase at 2 MHz +0.68 deg; L = 2: 32.7 dB,
+0.04 deg; L = 3 with the load's cascode at L = 1 (gds 55 to 19 uS): 36.1 dB, -0.31 deg. At the
bench's vtune for the design's G (half cell 100 to 140 uS) L = 2 gives 34.2 to 35.0 dB at the four
corners with every node's phase within 0.3 deg.
Open: the row (40 dB) stays pending with that figure. The capacitors are predistorted for the
measured A0 and phase (model/predistort.py), so the band edge and ripple do not rest on it; a
cascode needs about 0.25 V that the swing would pay for (model/budget.py: ss_hot keeps 0.15 V a side).

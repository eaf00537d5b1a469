# The master's switched capacitors dip the references they are measured against

Seen: with the X plates sampled (notes/master-plate-settling.md) the master still balanced 5 to 8 %
off f_clk C_sc at tt (master bench, chop on, dev runs of this session): the balance needs the
replica's charge G vd T to equal C_sc vd(end of ph2), and the two saw different vd.
Cause: each ph2 the flying capacitor, charged to X's difference (near 0), joins vrefp/vrefn and
pulls their difference down by about 40 % in a nanosecond; the references then creep back at about
2 mV/ns.  The replica integrates vd over the whole cycle, the capacitor keeps vd at one instant.
Tried, in order (balance error at tt):
- the replica's gates on a sample-and-hold closed through all of ph2: +7.7 % (it followed the dip);
- closed only in phs, the last 6 to 13 ns of ph2 (clkgen: phs = not(clk + not r)): +5.7 %;
- a flying capacitor C_sc / 2 in place of two grounded C_sc, so X and the references exchange no
  common-mode charge (grounded plates moved the references' mean 16 mV, G -4 %): +2.7 %;
- 10 pF on each reference (test only): +1.75 % (the creep under phs, 0.7 %, was left);
- a reservoir (rp, rn) fed only in ph1: -3.7 % (the held difference fell to 93 mV, where switch
  charge injection counted); fed except in phs: -2.3 % (the feed switch, on phsb, turned on as the
  sample-and-hold turned off and the sample took 7 mV of the generator's level); fed on
  fd = ph1 + (ph2 before r's crossing): -2.7 % (the sample-and-hold's own turn-off put +6.5 mV on
  the held difference); with half-size dummies on the held side: -1.1 % (the held mean 8.5 mV
  under vcm, the plates' and switches' charge taken from the reservoir at ph2's start);
- the references' generator moved into the master with its cmfb sensing the reservoir: -0.4 %;
- its cmfb sensing the held nodes instead: -42 % at tt (the cmfb's sense and Miller capacitors on
  the hold capacitors); dropped.
Fix: reservoir fed on fd, generator cmfb on the reservoir, sample-and-hold in phs with dummies,
taken from the flying capacitor's plates (exact whatever the settling; see the settling note).
Run: master bench, dev runs of this session, chop on: balance +0.25 % tt, +2.51 % ss_hot, +3.96 %
ss_cold, +0.95 % ff_cold; tracking -0.34 / -2.50 / -2.44 / +0.35 %; chop effect 0.38 / 0.94 /
2.15 / 0.24 %.  The ss corners are left to the transconductor: G there moves 0.3 to 0.6 %/mV with
the common mode the sample-and-hold carries, and its chord and slope part by 2.5 % at 0.13 V
(gm_pair HD3 at vcm: -33 dB ss_hot, -39 dB ss_cold, dev runs build/dev_gp_*).

# The search left the triodes at 0.06 to 0.28 V of overdrive

Seen: with vpreset a fraction of VDD plus a follower's Vsg (1.27 V at tt, 1.19 ss_hot, 1.39 ss_cold,
1.37 ff_cold) and the triodes at L = 2.7 um, the gm_pair bench (code from the search at vpreset,
vtune where G = 2 f_clk C_sc) read the fine triode's overdrive at the +0.275 V peak as 0.11 V tt,
0.19 ss_hot, 0.28 ss_cold, 0.06 ff_cold (R1 asks 0.3 V), and HD3 -52.4, -67.9, -50.3, -45.6 dB.
Cause: the code search puts vtune at vpreset whatever the triode's size; the overdrive there is
vpreset - (vcm - Vgs_pair) - Vth, and a preset from VDD does not follow the sources' level (vcm
from the replicas) or the triode's threshold.
Fix: vpreset from a replica: an lvt follower at the pair's density on vcm (the sources' level), an
lvt diode with its body on vss (the triode's threshold), 45 kOhm at 10 uA (0.45 V), then the pMOS
follower's Vsg taken out by a matching diode, so the output follower lands on that level. The
triodes lengthened from 2.7 to 5 um to keep the search's codes inside 0 to 15 (7, 15, 6 and 2 at
tt, ss_hot, ss_cold, ff_cold). The overdrive at the peak is then 0.41, 0.40, 0.32, 0.37 V.
Open: HD3 did not follow: -49.5, -49.5, -46.3, -48.4 dB. With the triodes replaced by a linear
resistor of the same G the cell reads -58.3 dB at tt (the pairs alone), so the triode's own
third-order term (its body effect over a 0.46 V swing across it) sets HD3 at the 0.275 V peak
(scratch deck from the gm_pair bench at tt). The gm_pair_hd3 row stays pending with these figures.
Run: gm_pair bench, dev runs at the four corners.

# The master's switched-capacitor plates: which instant counts, and settling at ss_cold

Seen: the first cut balanced the mean of X, 10 to 22 % off f_clk C_sc over the corners (R11).  With
the plates sampled at the end of ph1 and small switches (0.8 kOhm), the plate that should have
reached vrefp in ph2 stopped 31 mV short at tt (-10.9 %); with larger ph1 switches too small, the
plates still settled on X at the end of ph1 and their samples lagged by 5 mV (3 %).  At ss_cold
(1.62 V, -40 C) the standard nMOS in the switches hardly conducts near 0.8 V: the plates stopped
9 mV short of the reservoir (6 %) even with lvt nMOS.
Cause: the charge moved a cycle is the flying capacitor's C (v(a, b) at the end of ph2 - v(a, b)
at the end of ph1), the plates' own values at those instants, not the references' or X's.
Fix: the loop compares samples of the plates taken through ph1 (sampling switches 0.4 kOhm into
0.4 pF, moved to the amplifier's gates in ph2); the replica's gates hold the plates as they leave
the references (sample-and-hold on a and b, in phs), so neither the references nor X need be
reached; all plate switches lvt nMOS with lvt pMOS.  The virtual ground of the plan (X held by the
loop amplifier) was not built: holding X within 0.1 % of the reference through a 28 ns ph1 needs a
closed-loop bandwidth near 35 MHz, about 2.4 mS of amplifier Gm (some 0.4 mA), against the 15 uS
amplifier that integrates the samples here; the samples make the charge exact without it.
Run: master bench, dev runs of this session (figures in notes/master-reference-dip.md).

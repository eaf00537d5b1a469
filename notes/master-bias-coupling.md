# The master's switching reached every ladder cell through the shared cascode lines

Seen: whole-circuit lock transient at tt (dev deck, clock running, inputs at rest): 95 to 101 mVpp on
vbnc and 14 mVpp on vbpc, the cascode gate lines that the master shared with all 28 ladder cells;
18 mVpp on the ladder's split sources and 25 mVpp on the finger line vtc2.
Cause: the switched capacitors kick X by about 190 mVpp each clock, and the output chopper swaps
the pair's drains every chop edge; both reach the master's cascode and load gates through their
overlap and channel capacitance, and vbnc is a 10 uA diode stack with no capacitor.  The master's
triode gates (vtune, the finger lines) carried its chopped sources' edges back the same way.
Fix: the master takes vbnc, vbpc, vtune and the three finger lines each through its own RC
(res_high_po l = 100 um, about 100 kOhm, and 10 MIM units, 2 pF: 0.2 us, far above the tuning
loop's crossover near 50 kHz), and the bias block puts 10 MIM units on vbnc and vbpc.
Run: the same dev deck after the fix: vbnc 1.8 mVpp, vbpc 1.4 mVpp, split sources 9.4 mVpp
(6.1 with the triode gates isolated too), both with bypass (notes/sim-bypass.md); without bypass
the split sources carry 1.8 mVpp and vtune 0.8 mVpp.

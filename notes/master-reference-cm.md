# The master's references sat 250 mV above the nodes' common mode at ss_cold

Seen: the clean-clone run of 04e709c at ss_cold: the master balanced at vtune = 1.222 V, its
bench gave a chord of 77 uS there (0.78 f_clk C_sc), the gm_pair bench a small-signal G near
118 uS, and the ladder's edge came out 69 % high.
Cause: three measurements at three input common modes.  A dev run of one gm_pair at ss_cold,
vtune 1.222 V, middle code (build/dev_chord_ss_cold, this session), gives G = 157 uS at 0.859 V
(vcm at 1.62 V, where every ladder node sits), 118 uS at 0.95 V (the gm_pair bench's fixed common
mode) and 58 uS at 1.106 V, the mean of vrefp (1.215 V) and vrefn (0.997 V) that the master's pair
saw: the pMOS followers that buffered the references shift them by a Vsg that follows the corner
(+248 mV against vcm at ss_cold, +35 mV ss_hot, -3 mV tt, -20 mV ff_cold), while vcm is a plain
fraction of vdd.  G moves -0.26 %/mV with its input common mode at tt and up to -0.6 %/mV at
ss_cold, where the triode has little overdrive.  Chord and slope differ little at 0.125 V: 118.5
against 118.0 uS at 0.95 V, 163 against 157 uS at 0.859 V.  So the master balanced a replica far
slower than the ladder's cells, not a chord against a slope.
Fix: vrefp and vrefn are made as a ladder node is (two load units, a cmfb to vcm, unequal sinks, a
resistor between them), inside the master, whose cmfb holds their mean at vcm; the gm_pair bench
feeds its cells at vcm.  The master bench prints the tracking error (a ladder cell's small-signal
G against its chord at the held reference difference, at the balance) beside the balance error.
Runs: build/dev_chord_{tt,ss_hot,ss_cold,ff_cold} (dev, this session); the master bench at four
corners (dev runs named in notes/master-reference-dip.md).

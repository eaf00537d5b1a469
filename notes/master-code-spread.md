# The master bench's code and balance moved with a change that carries no current in the master

Seen: with finger_buf's bias output (ib_fb) added to the bias block and left open in the master
bench, the clean-clone CI of 58e4779 read master codes 8 / 13 / 3 / 2 (tt, ss_hot, ss_cold,
ff_cold) and balance errors +5.21 / -6.40 / +410 / +5.04 % (at ss_cold the ramp found no balance and
the figure is an extrapolation, vbal 4.34 V); before the new output the clean-clone CI of 1b5045d
read +4.60 / +3.32 / +1.82 / +4.51 %, and a dev run of 055b541 at tt code 7 and +4.60 %. With the output tied to a 10 uA nMOS
diode, as in hound_ladder (dev, master bench at every corner): codes 6 / 11 / 6 / 2 and -3.13 /
-8.80 / +1.71 / +4.78 %, chop effect +1.83 / -9.20 / +1.57 / +0.87 %.
Cause: not found. The open output is a pMOS drain with no path, which carries no current into the
master; yet the code that the bench takes from the master's own sign moves by one to three steps,
and the balance error moves with the code by several per cent. So the bench's figures are not
robust against a change outside the master, and the master's balance is not one figure over the
codes (the ladder's band edge at ss_cold also moved by 0.9 % when the search's code went from 8 to 7).
Fix so far: every bench ties ib_fb to 0.8 V as it ties the bias block's other outputs. The rows
master_balance and master_chop stay on signoff/pending; the bench's repeatability is not diagnosed.
Run: signoff sim master at every corner with the output open and with the diode (dev), and the CI
runs named above.
With the output tied to 0.8 V (the clean-clone CI of f6456e6, which was stopped at the model bench;
the master bench had finished): codes 9 / 15 / 6 / 2, balance +5.15 / +3.44 / +2.05 / +4.17 %, chop
effect -0.15 / +0.57 / +1.92 / -0.16 %: back near the figures before the new output. The model bench
keeps the output open: tied, its operating points at tt stopped converging in that run.

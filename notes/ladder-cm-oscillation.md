# The ladder's common mode oscillated at 21.8 MHz at ss_hot

Seen: the sign-off run of the cell rework (signoff run, 9a09a9f) at ss_hot: IM3 -30.8 dBc with
the output at 0.31 Vppd in place of 0.49, the largest output component above 10 MHz -35 dBc at
20.4 MHz (row hf_spur), the smallest saturation margin at the 0.5 Vppd peaks -244 mV (node 4's
input pair), and the dr bench's smallest run (0.12 Vppd) already at -39 dBc. tt, ss_cold and
ff_cold read -120 dBc or less above 10 MHz. An FFT of every device's vds in the IM3 run's
transient (sat_tr.raw) put one line at 21.8 MHz in every node, equal on both sides: the input
pairs' vds 0.19 to 0.26 V, the sinks' 0.08 to 0.12 V, the cascodes' 0.07 to 0.13 V: a common-mode
oscillation of the whole ladder (R34).
Cause: a node's MIM is floating, so at tens of MHz its common mode holds only device and wire
capacitance (the cmfb has long run out of gain there), and a pair turns a common-mode step at its
gates into common-mode current through its source node's capacitance. The ladder's couplings
invert the differential signal by crossing wires, which does nothing to the common mode: the
loops that are negative for the signal (node k to k+1 and back) are positive for the common mode.
At ss_hot, where the sinks and loads have the least room, their gain closes the loop.
Fix: 10 MIM units (2 pF) from each side of every node to vss, paid for with 5 floating units
(the same capacitance a side for the differential signal, so no design equation moves).
Run: the IM3 deck of that run at ss_hot with its lock transient replaced by the held vtune and
code it found (1.391 V, 15) and a 6 us two-tone transient, by hand with the sign-off's start-up
file: the 21.8 MHz line -33.5 dBc and the envelope 0.36 Vppd as in the sign-off; with the grounded
units -107 dBc (the largest component above 10 MHz) and 0.49 Vppd. Then the benches through
signoff sim (--samples 0, with the loop OTA at 10 uA): im3 at ss_hot -42.0 dBc at 0.487 Vppd, the
largest component above 10 MHz -122.3 dBc, the smallest margin at the peaks 49.6 mV (tt: -48.6,
-127.5 dBc, 82.8 mV); ac edges 2.001 / 2.003 / 2.109 / 1.946 MHz (tt, ss_hot, ss_cold, ff_cold),
ripple 0.66 to 0.83 dB; lock ripple 2.4 mVpp at ss_hot and 1.15 at ss_cold, where it was 85 and
79 mVpp at 21.5 and 27.5 MHz.
Open: the stability bench that R34 asks for (every common-mode loop's margin by a loop-gain run)
is not built; this fix was found by the transient.

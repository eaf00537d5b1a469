# The common-mode loop cannot be compensated inside the amplifier

Seen (tt, nodes of 2 / 12 half cells, a five-transistor amplifier, double injection at vcmfb,
where no other loop closes): 2 pF from vcmfb to vdd gave 12 / 47 deg of phase margin; 2 to 10 pF
in series with 5 to 0.5 kOhm, 18 to 27 / 48 to 56 deg. With the current-mirror amplifier, MIM
units from the outputs into the vcm side's mirror diode (no capacitor on vcmfb) oscillated in a
transient.
Cause: the node's MIM is floating, so its common mode sees only device and wire capacitance and
integrates the control devices' current from 30 to 300 kHz up; vcmfb carries the control
devices' gates, 2.4 pF at n = 2 and 15 pF at n = 12. Two integrators: a lag-lead at vcmfb needs a
capacitor of about six times the gate's, and a 20 uA amplifier cannot drive 15 pF resistively.
Fix: ten MIM units from each output to one node mz, 5 kOhm from mz to vcmfb: Miller units across
the loads' control devices, the resistor (above 1/gm of those devices at n = 2) moving their zero
into the left half-plane. mz is a virtual ground for the signal, so each output gains 2 pF of
lossless capacitance (the node's MIM count must take it: integ2 counted 2 units a side for the
cmfb, now 11). A resistor per side would make the units lossy for the signal (about 6 uS at 2 MHz
for 10 kOhm and 2 pF, by calculation); larger resistors at mz (15 to 75 kOhm) raised the margin
at the pair's gate and lowered it at vcmfb.
Measured: Middlebrook's double injection at vcmfb (benches/cmfb.sp) 61.7 / 64.7 / 60.9 / 63.6 deg
at tt / ss_hot / ss_cold / ff_cold, crossover 9 to 12 MHz, node of 12 the worse. That probe leaves
the Miller units' own loop around the loads closed, so its open-loop response has right-half-plane
poles; a break at the error pair's gate (a scratch copy of the cell with the probe inside) reads
58.6 / 60.3 / 60.9 / 56.2 deg at 0.4 to 0.6 MHz with 21 to 32 dB of gain margin, and a 10 mV step
of vcm settles without ringing at every corner on both nodes.
Open: the margin at the pair's gate is 56 deg at ff_cold; more Miller units or more resistor
gained margin there only by losing it at vcmfb (scratch sweep).
Run: benches/cmfb.sp through signoff sim (its run.sp) with the gm cells' units paralleled, and
scratch decks, dev.

## The sense at 2 MOhm
Seen: with 8 MOhm of sense a side the integ bench's operating point (a 20 us pseudo-transient)
left node 2 at 1.44 V at ss_hot and ss_cold: the sense node's time constant against the error
pair's gate is about 29 us, so the pseudo-transient ended before the node's common mode came back.
Fix: 2 MOhm a side (res_high_po_0p35 l=1999). The double injection at vcmfb then reads 62.6 / 68.3
/ 61.8 / 64.1 deg at tt / ss_hot / ss_cold / ff_cold, crossover 8.5 to 11.5 MHz (benches/cmfb.sp,
dev, the gm cells' units now one wide resistor: notes/res-mult.md); node 2's A0 34.1 to 33.3 dB.
The break at the pair's gate and the step were not rerun.

## The whole load current on vcmfb
With the loads' W=90 device on vcmfb as well (notes/ladder-cm-latch.md) the gate on vcmfb is four
times larger; the double injection read 58.3 / 61.0 / 56.5 / 59.6 deg (tt / ss_hot / ss_cold /
ff_cold) with the 5 kOhm resistor, 53.8 / 56.8 / 52.7 / 55.2 with 8 kOhm, 53.1 / 57.0 / 51.7 /
55.3 with 14 Miller units, and 63.5 / 66.0 / 62.3 / 64.0 with 3 kOhm (res_high_po_0p69 l=5), which
the cell now uses (cmfb bench, dev).

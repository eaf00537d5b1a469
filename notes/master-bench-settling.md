# The master bench: its own operating point, DC sweeps and settling time

Seen: three failures of the master bench itself while the master was reworked (dev runs of this
session, tt): (1) ladder cells with outputs held by 0 V sources to vcm pulled 60 uA each into the
bias block's vcm tap, and the references collapsed; (2) DC sweeps of the cells in the same deck
failed ("gmin stepping failed"), and an operating point found by gmin stepping had the bias
block's vbn at 10 mV, so a 20 ns run for the code search read cells that were off (G 1.1 uS);
(3) 5 us transients left the references' and X's means 16 mV either side of vcm: their
common-mode loops take about 7 us from the operating point, and the balance read +3.3 % instead of
+2.7 %.
Cause: (1) vcm is a string tap that feeds gates only; (2) the whole deck (master, clock generator,
switched capacitors with nodes floating at DC) is a hard DC problem; (3) the cmfb loops' start.
Fix: every held cell output and input on a buffered copy of vcm (E sources); chord and slope
measured in the transient by cells beside the master, not by DC sweeps; the deck's operating
points by a pseudo-transient (optran); one 20 us ramp to find the balance after the loops settle,
then three steps of 6 us around it, each measured over its last three chop periods.
Run: master bench at tt, dev runs of this session; the four corners in the CI run of f2d9fbf.
Open: at ss_cold the bench's code left no balance within its ramp (0.9 to 1.6 V), and at ff_cold
the samples' mean wandered against vtune (signoff/pending, master_balance).

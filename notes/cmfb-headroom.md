# A five-transistor cmfb amplifier has no headroom at 1.62 V

Seen: the first cut of the new cmfb (nMOS pair W=50 L=4 on the sink unit, pMOS mirror at the load's
control density, W=15 L=4 over two res_high_po_0p69 l=8, output vcmfb at the mirror's drain) put
its output device into triode: vds - vdsat of the pair's output side -97 mV at ss_cold, -19 mV at
ss_hot, +43 mV at tt, and the node's common mode -60 mV, -3.4 mV and -0.36 mV from vcm.
Cause: a mirror at the control device's density puts the pair's drains at vbp, the loads' gate
level: 0.24 V at ss_cold, 0.40 V at ss_hot (vdd less a standard pfet's Vsg of 1.2 to 1.4 V), while
the pair's sources sit at vcm - Vgs, 0.21 V at ss_cold and 0.31 V at ss_hot. No pair fits between.
Fix: a current-mirror amplifier: lvt pMOS mirrors (the pair 0.14 V over vdsat at ss_cold), the output mirrored down to vcmfb through an lvt nMOS mirror (90 mV over vdsat at
ss_cold); the tail keeps 0.17 V over vdsat at ss_cold. 20 uA, as before.
Run: scratch decks at the four corners (node of 2 and of 12 half cells, the bias block, gm cells
with their degeneration units paralleled by hand: see the report of this change), dev.

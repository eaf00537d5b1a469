# The kit's resistor takes no multiplier

Seen: the new load unit (gm_load, three res_high_po_0p69 l=8 in parallel under its fixed device,
written as one instance with mult = 3 n) gave its fixed device 18 uA of the 30 uA designed, and
the node's cmfb pushed the controlled device into triode (vcmfb 0.2 V under vbp) to make up the
rest (scratch node deck, tt).
Cause: sky130_fd_pr__res_high_po_0p69 passes mult only into the mismatch of its inner
res_high_po; an m on the instance is not applied to a subcircuit built of R elements either. Three
units in parallel were one unit: 4.3 kOhm in place of 1.43 kOhm, 0.13 V of drop in place of 0.04.
A sweep: one l=8 unit and one with m = 3 mult = 3 both draw 233 uA at 1 V.
Fix: k units in parallel are one res_high_po of width 0.69 k (w = 2.07 draws 690 uA against
3 x 233 = 699: 1.2 % apart), in gm_load, gm_half, gm_pair and the master's reference sinks. MOS
devices do take m (a W=2 nfet with m = 3 draws 3.00 times one).
Run: dev decks at tt (ngspice 45, the kit's combined models).

* integ5: ladder node 5, the filter output (C5 of the prototype, load-terminated)
.subckt integ5 vdd vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm
* C dV5/dt = 6 G_h X4 - (G_h + G_load) V5 (model/ladder_design.py: node 5 impedance-scaled by 1.72,
* so that its termination, G_h plus the bench's 200 uS a side, is a whole number of half cells)
* pairs: 7 half cells of G_h = 100 uS, 560 uA
* from node 4 (ap/an): 3 gm_pair (6 half cells)
xga vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_pair n=3
* termination: one half cell from this node to itself, inverted; with the bench's 10 kOhm
* differential (200 uS a side) it terminates the node
xgt vss on op op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
* loads: 7 units, one a half cell of pairs
xl vdd vss op on vcmfb vbpc gm_load n=7
* cmfb: 20 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, the ten grounded units below, the cmfb's eleven
* units and the devices):
* the design equations' C_k (model/ladder_design.py) less what the node already holds
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=83 mult=83
* 2 pF a side to vss for 5 floating units: holds the common mode above the cmfb's band (notes/ladder-cm-oscillation.md)
xcgp op vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcgn on vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* wire-load estimate (the node is not drawn): 80 fF per side (the output pins too)
cw1 op vss 80f
cw2 on vss 80f
.ends integ5

* integ4: ladder node 4 (L4 of the prototype: X4 = I4 R)
.subckt integ4 vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm
* C dX4/dt = 2 G_h V3 - G_h V5
* pairs: 3 half cells of G_h = 100 uS, 240 uA
* from node 3 (ap/an)
xga vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_pair
* from node 5 (bp/bn, the output), inverted
xgb vss bn bp op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
* loads: 3 units, one a half cell of pairs
xl vdd vss op on vcmfb vbpc gm_load n=3
* cmfb: 20 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, the ten grounded units below, the cmfb's eleven
* units and the devices):
* the design equations' C_k (model/ladder_design.py) less what the node already holds
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=37 mult=37
* 2 pF a side to vss for 5 floating units: holds the common mode above the cmfb's band (notes/ladder-cm-oscillation.md)
xcgp op vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcgn on vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* wire-load estimate (the node is not drawn): 40 fF per side
cw1 op vss 40f
cw2 on vss 40f
.ends integ4

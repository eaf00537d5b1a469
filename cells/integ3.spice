* integ3: ladder node 3 (C3 of the prototype)
.subckt integ3 vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm
* C dV3/dt = 3 G_h X2 - 2 G_h X4
* pairs: 5 half cells of G_h = 100 uS, 400 uA
* from node 2 (ap/an): 3 half cells
xga1 vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_pair
xga2 vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
* from node 4 (bp/bn), inverted
xgb vss bn bp op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_pair
* loads: 5 units, one a half cell of pairs
xl vdd vss op on vcmfb vbpc gm_load n=5
* cmfb: 20 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, the ten grounded units below, the cmfb's eleven
* units and the devices):
* the design equations' C_k (model/ladder_design.py) less what the node already holds
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=87 mult=87
* 2 pF a side to vss for 5 floating units: holds the common mode above the cmfb's band (notes/ladder-cm-oscillation.md)
xcgp op vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcgn on vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* wire-load estimate (the node is not drawn): 50 fF per side
cw1 op vss 50f
cw2 on vss 50f
.ends integ3

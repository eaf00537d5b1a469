* integ3: ladder node 3 (C3 of the prototype).  Ports: vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2
* vbn vbnc vbpc vcm.  ap/an: node 2; bp/bn: node 4; op/on: this node.
* C dV3/dt = 3 (G/2) X2 - 2 (G/2) X4.  Pairs 5 half cells = 300 uA; loads 5 units; cmfb 15 uA.
.subckt integ3 vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2 vbn vbnc vbpc vcm
xga1 vss ap an op on vtune vtc0 vtc1 vtc2 vbn vbnc gm_pair
xga2 vss ap an op on vtune vtc0 vtc1 vtc2 vbn vbnc gm_half
* from node 4, inverted
xgb vss bn bp op on vtune vtc0 vtc1 vtc2 vbn vbnc gm_pair
* 5 load units, one a half cell, as one instance of multiplicity 5
xl vdd op on vcmfb vbpc gm_load n=5
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=37 mult=37
* wire-load estimate until drawn: 50 fF per side
cw1 op vss 50f
cw2 on vss 50f
.ends integ3

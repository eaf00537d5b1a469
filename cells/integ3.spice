* integ3: ladder node 3 (C3 of the prototype)
.subckt integ3 vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc vbpc vcm
* C dV3/dt = 3 (G/2) X2 - 2 (G/2) X4
* pairs: 5 half cells, 300 uA
* from node 2 (ap/an): 3 half cells
xga1 vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_pair
xga2 vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_half
* from node 4 (bp/bn), inverted
xgb vss bn bp op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_pair
* loads: 5 units, one a half cell of pairs
xl vdd op on vcmfb vbpc gm_load n=5
* cmfb: 15 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=37 mult=37
* wire-load estimate (the node is not drawn): 50 fF per side
cw1 op vss 50f
cw2 on vss 50f
.ends integ3

* integ4: ladder node 4 (L4 of the prototype: X4 = I4 R)
.subckt integ4 vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc vbpc vcm
* C dX4/dt = 2 (G/2) V3 - (G/2) V5
* pairs: 3 half cells, 180 uA
* from node 3 (ap/an)
xga vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_pair
* from node 5 (bp/bn, the output), inverted
xgb vss bn bp op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_half
* loads: 3 units, one a half cell of pairs
xl vdd op on vcmfb vbpc gm_load n=3
* cmfb: 15 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=18 mult=18
* wire-load estimate (the node is not drawn): 40 fF per side
cw1 op vss 40f
cw2 on vss 40f
.ends integ4

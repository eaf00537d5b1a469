* integ2: ladder node 2 (L2 of the prototype: X2 = I2 R)
.subckt integ2 vdd vss ap an bp bn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc vbpc vcm
* C dX2/dt = (G/2) V1 - (G/2) V3
* pairs: 2 half cells, 120 uA
* from node 1 (ap/an)
xga vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_half
* from node 3 (bp/bn), inverted
xgb vss bn bp op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_half
* loads: 2 units, one a half cell of pairs
xl vdd op on vcmfb vbpc gm_load n=2
* cmfb: 15 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=14 mult=14
* wire-load estimate (the node is not drawn): 30 fF per side
cw1 op vss 30f
cw2 on vss 30f
.ends integ2

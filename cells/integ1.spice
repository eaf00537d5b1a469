* integ1: ladder node 1 (C1 of the prototype, source-terminated)
.subckt integ1 vdd vss inp inn xp xn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc vbpc vcm
* C dV1/dt = 2 G_in Vin - 2 (G/2) V1 - 3 (G/2) X2, in half cells (model/ladder_design.py)
* pairs: 7 half cells, 420 uA
* input from the mixer (0.9 V common mode): one gm_in (2 half cells: 0 dB of DC gain in the prototype)
xgi vss inp inn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_in
* termination: 2 half cells from this node to itself, inverted (the source resistance)
xgt vss on op op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_pair
* from node 2 (xp/xn), inverted: 3 half cells
xgx1 vss xn xp op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_pair
xgx2 vss xn xp op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_half
* loads: 7 units, one a half cell of pairs
xl vdd op on vcmfb vbpc gm_load n=7
* cmfb: 15 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=24 mult=24
* wire-load estimate (the node is not drawn): 50 fF per side (routing of 7 cells to the node)
cw1 op vss 50f
cw2 on vss 50f
.ends integ1

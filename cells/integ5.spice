* integ5: ladder node 5, the filter output (C5 of the prototype, load-terminated)
.subckt integ5 vdd vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc vbpc vcm
* C dV5/dt = 10 (G/2) X4 - ((G/2) + G_load) V5
* pairs: 11 half cells, 660 uA
* from node 4 (ap/an): 5 gm_pair (10 half cells)
xga vss ap an op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_pair n=5
* termination: one half cell from this node to itself, inverted; impedance scaled so that the
* bench's 10 kOhm differential (200 uS a side) plus this half cell terminate the node
xgt vss on op op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc gm_half
* loads: 11 units, one a half cell of pairs
xl vdd op on vcmfb vbpc gm_load n=11
* cmfb: 15 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=60 mult=60
* wire-load estimate (the node is not drawn): 80 fF per side (the output pins too)
cw1 op vss 80f
cw2 on vss 80f
.ends integ5

* integ5: ladder node 5, the output (C5 of the prototype, load-terminated, impedance scaled so that
* the bench's 10 kOhm differential (200 uS a side) plus one half cell terminate it).  Ports: vdd vss
* ap an op on vtune vtc0 vtc1 vtc2 vbn vbnc vbpc vcm.  ap/an: node 4; op/on: the filter output.
* C dV5/dt = 10 (G/2) X4 - ((G/2) + G_load) V5.  Pairs 11 half cells = 660 uA; loads 11 units.
.subckt integ5 vdd vss ap an op on vtune vtc0 vtc1 vtc2 vbn vbnc vbpc vcm
* from node 4: 5 gm_pair (10 half cells) as one instance of multiplicity 5
xga vss ap an op on vtune vtc0 vtc1 vtc2 vbn vbnc gm_pair n=5
* termination: one half cell from this node to itself, inverted
xgt vss on op op on vtune vtc0 vtc1 vtc2 vbn vbnc gm_half
* 11 load units, one a half cell, as one instance of multiplicity 11
xl vdd op on vcmfb vbpc gm_load n=11
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, plus the cmfb's two units and the devices);
* the count is trimmed on the transistor ladder at tt: notes/ladder-trim.md
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=60 mult=60
* wire-load estimate until drawn: 80 fF per side (the output pins too)
cw1 op vss 80f
cw2 on vss 80f
.ends integ5

* integ1: ladder node 1 (C1 of the prototype, source-terminated)
.subckt integ1 vdd vss inp inn xp xn op on vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm
* C dV1/dt = 2 G_in Vin - 2 G_h V1 - 3 G_h X2, in half cells (model/ladder_design.py)
* pairs: 7 half cells of G_h = 100 uS, 560 uA
* input from the mixer (0.9 V common mode): one gm_in (2 half cells: 0 dB of DC gain in the prototype)
* its sinks are bare (no volts for degeneration at 0.9 V), so they take their gate from a bare
* replica: on vbn a bare W=160 sink drew more than the 80 uA a side that its two load units source,
* and node 1's cmfb drove the controlled loads into triode (their vds - vdsat -174 mV at ss_hot, the
* ac bench's held point)
xgi vss inp inn op on vtune vtc0 vtc1 vtc2 vtc3 vbnb gm_in
* the bare replica: 10 uA from a copy of the bias block's vbp replica (pfet W=30 L=4 over one
* res_high_po_0p69 l=8) into a bare nfet diode at the sink's density (W=20 L=4, a quarter of gm_in's
* W=80 per 40 uA)
xpb vbnb vbp rpb vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrpb vdd rpb vss sky130_fd_pr__res_high_po_0p69 l=8
xnb vbnb vbnb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2 MIM units (0.4 pF) on the line
xcb vbnb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
* termination: 2 half cells from this node to itself, inverted (the source resistance)
xgt vss on op op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_pair
* from node 2 (xp/xn), inverted: 3 half cells
xgx1 vss xn xp op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_pair
xgx2 vss xn xp op on vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
* loads: 7 units, one a half cell of pairs
xl vdd vss op on vcmfb vbpc gm_load n=7
* cmfb: 20 uA
xcm vdd vss op on vcm vcmfb vbn cmfb
* integrating MIM, floating (a side: twice the units, the ten grounded units below, the cmfb's eleven
* units and the devices):
* the design equations' C_k (model/ladder_design.py) less what the node already holds
xc op on sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=55 mult=55
* 2 pF a side to vss for 5 floating units: holds the common mode above the cmfb's band (notes/ladder-cm-oscillation.md)
xcgp op vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcgn on vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* wire-load estimate (the node is not drawn): 50 fF per side (routing of 7 cells to the node)
cw1 op vss 50f
cw2 on vss 50f
.ends integ1

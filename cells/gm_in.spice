* gm_in: node 1's input transconductor from the mixer, G_in = 2 half cells (0 dB of DC gain)
.subckt gm_in vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn
* gm_pair's cell at the mixer's 0.9 V common mode, which sits 0.1 to 0.27 V under the nodes' vcm
* (R7, R39). It sets the filter's gain, not its edge: it is in no loop of the ladder
* pair W=60 L=1 lvt, bodies on sources (deep n-well), 80 uA a side, as gm_pair: the sources sit at
* 0.9 V - Vgs, about 0.3 to 0.35 V
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* sinks W=160 L=4 nf=4 as gm_pair's, bare: the 0.3 V under the sources holds vdsat (0.10 to 0.15 V)
* and the swing but not a degeneration drop; L=4 keeps their flicker corner under the band. Their
* noise is this cell's own line in the budget (model/budget.py)
xs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=4 ad=24 as=35 pd=96 ps=144
xs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=4 ad=24 as=35 pd=96 ps=144
* triode: gm_pair's widths at L=8 in place of 6: the sources sit about 0.1 V lower than in the ladder
* at tt, so the overdrive is about a third higher; 6/8 of the W/L keeps G_in near 2 half cells at tt
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=6.7 ad=0.518 as=0.518 pd=4.15 ps=4.15
xtc0 sp vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=6.7 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=6.7 ad=0.487 as=0.487 pd=3.94 ps=3.94
xtc3 sp vtc3 sn vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=6.7 ad=0.974 as=0.974 pd=7.30 ps=7.30
.ends gm_in

* gm_in: node 1's input transconductor, G = 100 uS
.subckt gm_in vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc
* gm_pair's cell with a wider input pair: it sets the filter's gain, not its edge
* W=60 L=0.5 lvt: weak inversion, 40 mV less Vgs than gm_pair: the sources sit 0.05 V lower
* (0.9 V common mode from the mixer against 0.95 V inside, R7) and keep the sinks' headroom;
* G stays set by the triode
xm1 dn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 dp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* cascode as gm_pair, W=30 L=0.5 lvt, gate vbnc: output resistance x gm*ro, so the node's A0 is
* set by its sense resistors (without it the pairs alone held A0 to 31 dB: notes/integrator-a0.md)
xk1 outn vbnc dn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xk2 outp vbnc dp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* sinks as gm_pair, W=16 L=1: 60 uA (the budget) from vbn at vdsat 0.2 V, sources sit at 0.38 V:
* 0.14 V of swing to spare at tt
xs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* triode as gm_pair, L=11.1: the middle code's W/L (5.145/11.1) as gm_pair's; long, linear
* within 1 % of G at 0.3 V differential with Vov >= 0.35 V
* W=1.785 (4.25 units): the largest code step (0 -> 1) stays under 1.2
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=11.1 ad=0.518 as=0.518 pd=4.15 ps=4.15
* coarse fingers, binary 1, 2, 4 and 8 units of W=0.42 (the lvt minimum width)
xtc0 sp vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11.1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=11.1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=11.1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xtc3 sp vtc3 sn vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=11.1 ad=0.974 as=0.974 pd=7.30 ps=7.30
.ends gm_in

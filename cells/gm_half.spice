* gm_half: half cell of gm_pair, G = 50 uS
.subckt gm_half vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc
* widths halved: same current per unit of G (30 uA per side)
* W=15 L=0.5 lvt: half of gm_pair's pair, same current density
xm1 dn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2 dp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* cascode W=15 L=0.5 lvt, gate vbnc: output resistance x gm*ro, so the node's A0 is set by
* its sense resistors (without it the pairs alone held A0 to 31 dB: notes/integrator-a0.md)
xk1 outn vbnc dn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xk2 outp vbnc dp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* W=8 L=1: 30 uA from vbn (the bias block's reference unit)
xs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half the conductance of gm_pair's triode: the same widths at twice its length, L=22.2, drawn as
* two devices of L=11.1 in series (the kit's lvt model ends at L=20.2); 0.42 um is the lvt
* minimum width, so the widths stay and the length doubles
xtfa sp vtune tf vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=11.1 ad=0.518 as=0.518 pd=4.15 ps=4.15
xtfb tf vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=11.1 ad=0.518 as=0.518 pd=4.15 ps=4.15
xtc0a sp vtc0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11.1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc0b t0 vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11.1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1a sp vtc1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=11.1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc1b t1 vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=11.1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2a sp vtc2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=11.1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xtc2b t2 vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=11.1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xtc3a sp vtc3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=11.1 ad=0.974 as=0.974 pd=7.30 ps=7.30
xtc3b t3 vtc3 sn vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=11.1 ad=0.974 as=0.974 pd=7.30 ps=7.30
.ends gm_half

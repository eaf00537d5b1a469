* gm_half: half cell of gm_pair, G = 50 uS
.subckt gm_half vss inp inn outp outn vtune vtc0 vtc1 vtc2 vbn vbnc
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
* L=16: half the conductance of gm_pair's L=8 triode at the same widths (0.475 um is near the
* lvt minimum, so the widths stay and the length doubles: W/L ratio 1/2)
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=16 ad=0.551 as=0.551 pd=4.38 ps=4.38
xtc0 sp vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=16 ad=0.138 as=0.138 pd=1.53 ps=1.53
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=16 ad=0.276 as=0.276 pd=2.48 ps=2.48
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=16 ad=0.551 as=0.551 pd=4.38 ps=4.38
.ends gm_half

* gm_pair: unit transconductor of the ladder, G = 100 uS (half circuit: i_side = G * v_id / 2)
.subckt gm_pair vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbnc n=1
* n: cells in parallel with the same inputs and outputs, as one instance (every device m = mult = n;
* notes/sim-unit-multiplicity.md)
* W=30 L=0.5 lvt: gm 1.3 mS at 60 uA, 2/gm = 1.5 kOhm << 18 kOhm of triode: G set by the triode;
* bodies on sources (deep n-well): 0.1 V less Vgs for sink headroom
xm1 dn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2 dp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
* a rise of inp - inn sinks more current from outn: v(outp, outn) integrates +G * v(inp, inn)
* on the node's capacitors
* cascode W=30 L=0.5 lvt, gate vbnc: output resistance x gm*ro, so the node's A0 is set by
* its sense resistors (without it the pairs alone held A0 to 31 dB: notes/integrator-a0.md)
xk1 outn vbnc dn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
xk2 outp vbnc dp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
* W=16 L=1: 60 uA (the budget per side) from vbn at vdsat 0.2 V, sources sit at 0.38 V: 0.14 V of
* swing to spare at tt
xs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m={n} mult={n} ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m={n} mult={n} ad=4.64 as=4.64 pd=32.58 ps=32.58
* split-source degeneration: the triodes between sp and sn (fine gate vtune, coarse gates
* vtc[3:0] at vtune or vss) carry only signal current, so the sinks need no DC drop across them
* L=11.1: the middle code's W/L (5.145/11.1) gives G = f_clk C_sc = 98.9 uS at vtune = 1.3 V at
* tt; long triode, linear within 1 % of G at 0.3 V differential with Vov >= 0.35 V
* W=1.785 (4.25 units): code 0 -> 1 is the largest step, 1.19 at ff_cold (<= 1.2: the fine
* line's 1.25 : 1 overlaps it); a smaller fine device widens the codes' range but not enough to
* reach ss_hot (notes/gm_pair-four-fingers.md)
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=11.1 m={n} mult={n} ad=0.518 as=0.518 pd=4.15 ps=4.15
* coarse fingers, binary 1, 2, 4 and 8 units of W=0.42 (the lvt minimum width: least gate area
* for the middle code's W/L); middle code 8 (vtc3 on alone)
xtc0 sp vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11.1 m={n} mult={n} ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=11.1 m={n} mult={n} ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=11.1 m={n} mult={n} ad=0.487 as=0.487 pd=3.94 ps=3.94
xtc3 sp vtc3 sn vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=11.1 m={n} mult={n} ad=0.974 as=0.974 pd=7.30 ps=7.30
.ends gm_pair

* gm_pair: transconductor of two half cells, G = 2 f_clk C_sc (half circuit: i_side = G * v_id / 2)
.subckt gm_pair vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn n=1
* n: cells in parallel with the same inputs and outputs, as one instance (every device m = mult = n;
* notes/sim-unit-multiplicity.md)
* pair W=60 L=2 lvt, bodies on sources (deep n-well), 80 uA a side: gm about 1 mS. L=2: at L=1 the
* node led 0.64 to 0.68 deg at 2 MHz (the split sources' capacitance against the triode) and A0 was
* 30 dB; at L=3 it lagged 0.35 deg; at L=2 every node is within 0.3 deg at every corner (integ
* bench, dev). No nMOS cascode: the split source multiplies ro by about 1 + gm R_t / 2, and the
* stack has no volts for it (notes/integrator-a0.md)
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=60 l=2 m={n} mult={n} ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=60 l=2 m={n} mult={n} ad=17.4 as=17.4 pd=120.58 ps=120.58
* a rise of inp - inn sinks more current from outn: v(outp, outn) integrates +G * v(inp, inn)
* on the node's capacitors
* sinks W=160 L=4, nf=4 (drain area halved at the split sources): 80 uA at vdsat 0.10 to 0.15 V;
* L=4 puts their flicker corner under the band
xs1 sp vbn rsp vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=4 m={n} mult={n} ad=24 as=35 pd=96 ps=144
xs2 sn vbn rsn vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=4 m={n} mult={n} ad=24 as=35 pd=96 ps=144
* degeneration: two units of 1.47 kOhm in parallel a side (0.06 V at 80 uA): the sink's noise falls
* to about 4kT/R, the MOS's own and its flicker by (1 + gm R)^2
xrs1 rsp vss vss sky130_fd_pr__res_high_po w={0.69*2*n} l=2
xrs2 rsn vss vss sky130_fd_pr__res_high_po w={0.69*2*n} l=2
* split-source degeneration: the triodes between sp and sn (fine gate vtune, coarse gates
* vtc[3:0] at vtune or vss) carry only signal current, so the sinks need no DC drop across them
* L=2.7: the four-finger set (notes/gm_pair-four-fingers.md) at the length where the search's code
* lands inside 0 to 15 at every corner with vtune at vpreset (gm_pair bench: codes 9, 13, 2 and 5 at
* tt, ss_hot, ss_cold, ff_cold; at L=4 tt and ss_hot needed code 15 and more, dev); short, so the
* channel's distributed RC leads less than at the 6 um before it
* W=1.785 (4.25 units): code 0 -> 1 is the largest step, under 1.2
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.785 l=5 m={n} mult={n} ad=0.518 as=0.518 pd=4.15 ps=4.15
* coarse fingers, binary 1, 2, 4 and 8 units of W=0.42 (the lvt minimum width); middle code 8
xtc0 sp vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 m={n} mult={n} ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5 m={n} mult={n} ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=5 m={n} mult={n} ad=0.487 as=0.487 pd=3.94 ps=3.94
xtc3 sp vtc3 sn vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=5 m={n} mult={n} ad=0.974 as=0.974 pd=7.30 ps=7.30
.ends gm_pair

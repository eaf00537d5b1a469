* gm_pair: unit transconductor of the ladder, G = 100 uS (half circuit: i_side = G * v_id / 2)
.subckt gm_pair vss inp inn outp outn vtune vtc0 vtc1 vtc2 vbn vbnc n=1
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
* vtc[2:0] at vtune or vss) carry only signal current, so the sinks need no DC drop across them
* L=8: long triode, linear within 1 % of G at 0.3 V differential with Vov >= 0.35 V
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=8 m={n} mult={n} ad=0.551 as=0.551 pd=4.38 ps=4.38
* coarse fingers, 1, 2 and 4 units of 0.475 um (0.42 um is the lvt minimum width) beside the fine
* device's 4: the middle code (vtc2 on) gives W/L = 3.8/8, G = 100 uS at vtune = 1.3 V (Vov 0.41 V)
* at tt (gm_pair bench, tt)
xtc0 sp vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.475 l=8 m={n} mult={n} ad=0.138 as=0.138 pd=1.53 ps=1.53
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=8 m={n} mult={n} ad=0.276 as=0.276 pd=2.48 ps=2.48
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=8 m={n} mult={n} ad=0.551 as=0.551 pd=4.38 ps=4.38
.ends gm_pair

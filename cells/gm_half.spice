* gm_half: half cell, G = f_clk C_sc: the ladder's unit and the tuning master's replica
.subckt gm_half vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn n=1
* n: cells in parallel, as one instance (m = mult = n: notes/sim-unit-multiplicity.md)
* every device half of gm_pair's, at the same current density (40 uA a side)
* pair W=30 L=2 lvt, bodies on sources (deep n-well)
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=30 l=2 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=30 l=2 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
* sinks W=80 L=4 nf=2: 40 uA, the bias block's sink unit (10 uA, W=20) four times
xs1 sp vbn rsp vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=2 m={n} mult={n} ad=11.6 as=23.2 pd=80.58 ps=161.16
xs2 sn vbn rsn vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=2 m={n} mult={n} ad=11.6 as=23.2 pd=80.58 ps=161.16
* degeneration: one unit of 1.47 kOhm a side, 0.06 V at 40 uA
xrs1 rsp vss vss sky130_fd_pr__res_high_po w={0.69*n} l=2
xrs2 rsn vss vss sky130_fd_pr__res_high_po w={0.69*n} l=2
* triodes at L=2.7, half of gm_pair's widths: W=0.8925 fine; the 1-unit coarse finger (0.21 um is
* under the lvt minimum) is two W=0.42 L=2.7 in series, its lead 4 times the others' at a share of
* 1 in 8.5 or less
xtf sp vtune sn vss sky130_fd_pr__nfet_01v8_lvt w=0.8925 l=5 m={n} mult={n} ad=0.259 as=0.259 pd=2.37 ps=2.37
xtc0a sp vtc0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 m={n} mult={n} ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc0b t0 vtc0 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 m={n} mult={n} ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc1 sp vtc1 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 m={n} mult={n} ad=0.122 as=0.122 pd=1.42 ps=1.42
xtc2 sp vtc2 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5 m={n} mult={n} ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc3 sp vtc3 sn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=5 m={n} mult={n} ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends gm_half

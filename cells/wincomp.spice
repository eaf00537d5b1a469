* wincomp: window comparator on vtune and the loop integrator's sign comparator, read by tune_ctrl

* wincomp_cmp: one folded-cascode comparator, out = 1 when inp > inn
.subckt wincomp_cmp vdd vss inp inn out nb vbp vbpc
xmt t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit: tail 1.25 uA (nb: gate of 2/4 nMOS units, 1.25 uA each)
xm1 f1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 f2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W=8 L=2: weak inversion, 16 um2 (trip-point spread about 2 mV, 1 sigma); drains sit at VDD-0.13..0.21
* (folded), so an input at VDD-0.15 still leaves the pair saturated; inputs work from 0.6 V to VDD-0.15 V
xmf1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmf2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* fold sources (gate vbp), 1.25 uA = the tail: the branch currents are then the pair's, crossed
* (b1 = i2, b2 = i1)
xmc1 l1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 l2 vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes: hold the fold nodes at VDD-0.13..0.21 whatever the latch does
xmd1 l1 l1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd2 l2 l2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmx1 l1 l2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmx2 l2 l1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* positive-feedback load, 2/2 fingers: cross-coupled 6 against diodes of 7 (k = 6/7 < 1): gain x7,
* no hysteresis: 8 against 7 latched (11 mV of hysteresis) and left the whole circuit with no DC
* operating point (notes/wincomp-latch-op.md); the code search's hysteresis belongs in tune_ctrl
xmo o l2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58
* gain stage: twice the diode; at the trip point l2's diode carries k/(1+k) of 1.25 uA, so it sinks 1.36 uA
xmol o vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: one finger of the fold source, about 0.6 uA (half of what xmo sinks at the trip); none when o is high
xmin out o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip out o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter: rail-to-rail level for tune_ctrl
.ends wincomp_cmp

.subckt wincomp vdd vss vtune vwl vwh vti vpreset ib hi lo cmp
* bias: budget <= 20 uA with ib, three comparators
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units of 2/4: the 5 uA diode (ib, sourced in by the bias block); every copy is a whole unit (m= is
* fine off the signal path)
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1.25 uA reference, the fold source's own device
xmb2 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* W/L=1/8: cascode bias, 0.13..0.21 V across the fold sources over corners
* window: positive-feedback loads, no hysteresis: hi = 1 when vtune > vwh, lo = 1 when vtune < vwl
xhi vdd vss vtune vwh hi ib vbp vbpc wincomp_cmp
xlo vdd vss vwl vtune lo ib vbp vbpc wincomp_cmp
* sign of the loop integrator: cmp = 1 when vti > vpreset, read by the code search at the end of each
* decision's hold; the same cell, one more tail unit on ib (about 3 uA with its fold and gain stage);
* its trip-point spread (2 mV, 1 sigma) is small against the integrated error of a decision
xcmp vdd vss vti vpreset cmp ib vbp vbpc wincomp_cmp
.ends wincomp

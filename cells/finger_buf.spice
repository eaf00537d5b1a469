* finger_buf: unity-gain buffer, vtune to the coarse finger lines' supply vtb
.subckt finger_buf vdd vss vtune vtb ib

* bias from ib (10 uA sourced in): nfet_01v8 2/4 units (m= is fine off the signal path)
* budget <= 25 uA with ib, 22.7 used (finger_buf bench)
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units: the 10 uA diode
xmt t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 unit: tail 2.5 uA, 1.25 uA a side
xm7 vtb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units: 10 uA output sink, all the rest of the budget, for gm6 (the output pole at 5 pF)

* input pair, nfet_01v8: vtb on the diode side, vtune on the output side (the second stage inverts)
* random offset (1 sigma, Avt about 5.5 mV um a device): pair 1.2 mV, mirror 1.4 mV x gm3/gm1
* 0.7 = 1.0 mV; about 1.6 mV in all
xm1 d vtb t vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=32.74
xm2 g vtune t vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=32.74
* W=20 L=2: weak inversion at 1.25 uA (gm1 near 40 uS); 40 um2 for matching; the tail follows
* vtune, so vtune sees mostly Cgd, well under 0.3 pF

* mirror loads, pfet_01v8_lvt
xm3 d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xm4 g d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* W=32 L=1: lvt in weak inversion, vsg near m6's, so d and g sit within tens of mV (systematic
* offset <= 1.3 mV) and the pair's drains stay saturated with vtune at vdd - 0.2 V; 32 um2 each;
* mirror pole well above the unity-gain frequency

* output stage: pfet_01v8_lvt common source, Miller compensated with a nulling resistor
xm6 vtb g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=10.15 pd=63.48 ps=74.06
* W=60 L=0.5: weak inversion at 10 uA (gm6 about 200 uS, 0.3 pF of gate); it sources
* hundreds of uA when a joining line pulls vtb down, its gate carried down through Cc
xrz g gz vss sky130_fd_pr__res_high_po_0p35 l=25
* l=25: about 26 kOhm; its left-half-plane zero, 1 / (Cc (Rz - 1/gm6)), near the output pole at 5 pF
xcc gz vtb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5
* 5 units (1 pF): unity-gain frequency 2.9 to 4.7 MHz at 5 pF; bottom plate on vtb
* A join's dip is integrated by the first stage and given back as an overshoot of the same area;
* the overshoot's decay at the unity-gain frequency sets the settling (notes/finger-buf.md)
.ends finger_buf

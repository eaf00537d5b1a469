* cmfb: common-mode feedback of one node
.subckt cmfb vdd vss outp outn vcm vcmfb vbn
* sense: res_high_po_0p35 l=1999, 2.0 MOhm a side at tt (0.5 uS on each output, about a tenth of
* node 2's output conductance; its A0 34.1 to 33.3 dB over the corners, integ bench). With 8 MOhm
* the sense node's 29 us against the pair's gate outlasted the benches' 20 us pseudo-transient, and
* the operating point left node 2 at 1.44 V at ss_hot
xr1 outp vs vss sky130_fd_pr__res_high_po_0p35 l=1999
xr2 outn vs vss sky130_fd_pr__res_high_po_0p35 l=1999
* one MIM unit across each: above the sense pole the outputs reach vs through it, divided to 0.15
* by the pair's gate (3.4 pF, most of it to the tail)
xcs1 outp vs sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1
xcs2 outn vs sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1
* error pair W=200 L=4 nf=8: 800 um2 a device (0.12 mV of Vth mismatch at 1 sigma), 5 uA a side in
* weak inversion (gm 0.12 mS), the largest gm per uA, so the mirrors' mismatch counts the least
xa1 d1 vs tl vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xa2 d2 vcm tl vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
* tail: the bias block's sink unit on vbn (W=20 L=4 over four res_high_po_0p69 l=2), 10 uA;
* vds - vdsat 0.17 V at ss_cold
xt tl vbn t0 vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrt0 t0 t1 vss sky130_fd_pr__res_high_po_0p69 l=2
xrt1 t1 t2 vss sky130_fd_pr__res_high_po_0p69 l=2
xrt2 t2 t3 vss sky130_fd_pr__res_high_po_0p69 l=2
xrt3 t3 vss vss sky130_fd_pr__res_high_po_0p69 l=2
* pMOS mirrors, lvt W=30 L=4 nf=2 over 46 kOhm (res_high_po_1p41 l=200, 0.23 V at 5 uA): the
* resistor sets their gm, a ninth of the pair's, so their Vth mismatch counts a ninth; lvt leaves
* the pair 0.14 V over vdsat at ss_cold. The output is mirrored down to vcmfb: a pair loaded
* straight at the loads' control density has its drain at vbp, 0.24 V at ss_cold, under its own
* sources (notes/cmfb-headroom.md)
xp1 d1 d1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xrs1 vdd s1 vss sky130_fd_pr__res_high_po_1p41 l=200
xp2 d2 d2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xrs2 vdd s2 vss sky130_fd_pr__res_high_po_1p41 l=200
xp3 vcmfb d1 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xrs3 vdd s3 vss sky130_fd_pr__res_high_po_1p41 l=200
xp4 e d2 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xrs4 vdd s4 vss sky130_fd_pr__res_high_po_1p41 l=200
* nMOS mirror, lvt W=40 L=8 nf=2 over 11 kOhm (res_high_po_1p41 l=48, 57 mV): vcmfb sits at the
* loads' control gate (0.22 to 0.62 V over the corners) and xn2 keeps 90 mV over vdsat at ss_cold;
* lvt puts xn1's drain near vcmfb at tt, which holds the systematic offset to 0.1 mV there
xn1 e e n1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xrn1 n1 vss vss sky130_fd_pr__res_high_po_1p41 l=48
xn2 vcmfb e n2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xrn2 n2 vss vss sky130_fd_pr__res_high_po_1p41 l=48
* compensation: ten MIM units from each output to mz, about 3 kOhm (res_high_po_0p69 l=5) from mz
* to vcmfb. The node's MIM is floating, so its common mode sees only device and wire capacitance:
* an integrator that no capacitance or RC at vcmfb alone stabilises against the loads' gates
* (notes/cmfb-compensation.md). The units split the two poles; the resistor puts the loads' zero in
* the left half-plane. Differentially mz is a virtual ground: each output sees ten lossless units
* (2 pF), part of the node's capacitance
xcc1 outp mz sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcc2 outn mz sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* with the loads' whole current on vcmfb, 5 kOhm left 56.5 to 61.0 deg (8 kOhm: 52.7 to 56.8), 3 kOhm
* 62.3 to 66.0 (cmfb bench at the four corners, dev)
xrz mz vcmfb vss sky130_fd_pr__res_high_po_0p69 l=5
.ends cmfb

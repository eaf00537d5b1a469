* master: the tuning loop's replica transconductor against two switched-capacitor resistors
.subckt master vdd vss vcm sp sn vtune vtc0 vtc1 vtc2 vtc3 vbn vbpc ph1 ph1b ph2 ph2b phs phsb
+ fd fdb c1 c1b c2 c2b run runb
* references: vrefp, vrefn around vcm, built as a ladder node. The replica's G moves 0.3 to 0.6 %/mV
* with its input common mode, and the source followers that once made them shifted their mean by
* a Vsg that follows the corner, 250 mV above vcm at ss_cold (notes/master-reference-cm.md).
* One load unit sources 40 uA a side; sinks of 30 and 50 uA leave 10 uA to flow from vrefp to vrefn
* through the 39 kOhm between them and the switched capacitors. Its cmfb senses the reservoir rp, rn
* (below), whose mean the replica holds: sensing vrefp, vrefn left that mean 8 mV under vcm (G +2 %),
* the plates' and switches' charge taken from the reservoir at ph2's start
xrl vdd vss vrefp vrefn vcmfbr vbpcm gm_load n=1
xrcm vdd vss rp rn vcm vcmfbr vbn cmfb
* sinks: the bias's sink unit (nfet W=20 L=4 over four res_high_po_0p69 l=2 in series, 10 uA),
* three on vrefp and five on vrefn, each group one device of 3 or 5 units' width over resistors of 3
* or 5 units' width
xrs1 vrefp vbn r1a vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=3 ad=8.7 as=17.4 pd=62 ps=124
xrs1a r1a r1b vss sky130_fd_pr__res_high_po w=2.07 l=2
xrs1b r1b r1c vss sky130_fd_pr__res_high_po w=2.07 l=2
xrs1c r1c r1d vss sky130_fd_pr__res_high_po w=2.07 l=2
xrs1d r1d vss vss sky130_fd_pr__res_high_po w=2.07 l=2
xrs2 vrefn vbn r2a vss sky130_fd_pr__nfet_01v8 w=100 l=4 nf=5 ad=14.5 as=29 pd=103 ps=206
xrs2a r2a r2b vss sky130_fd_pr__res_high_po w=3.45 l=2
xrs2b r2b r2c vss sky130_fd_pr__res_high_po w=3.45 l=2
xrs2c r2c r2d vss sky130_fd_pr__res_high_po w=3.45 l=2
xrs2d r2d vss vss sky130_fd_pr__res_high_po w=3.45 l=2
* l=38: about 39 kOhm (1.0 kOhm per um at 0.35 um plus about 1 kOhm of ends)
xrr vrefp vrefn vss sky130_fd_pr__res_high_po_0p35 l=38
* 10 MIM units (2 pF) each: they carry the references through the reservoir's refill in ph1
xcgp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcgn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* reference reservoir: rp, rn follow vrefp, vrefn while fd (ph1 and ph2 until phs), and stand
* alone in phs, when the sample-and-hold takes them. The flying capacitor dips them at ph2's start
* and the references refill them; isolated
* in phs they stand still, so the sample and the plates leave one value. Fed through phs too,
* they crept back 2 mV/ns under the sample and the replica saw 1.4 % less than the capacitors kept;
* fed in ph1 only, the plates' charge injection moved their mean 5 mV (G +1.3 %)
* (notes/master-reference-dip.md)
* TG nfet W=2 || pfet_lvt W=4: about 0.8 kOhm, 3 ns into the reservoir
xrsp vrefp rp fd fdb vdd vss sw_tg wn=2 wp=4
xrsn vrefn rn fd fdb vdd vss sw_tg wn=2 wp=4
* 10 MIM units (2 pF) a side
xcrp rp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcrn rn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* input sample-and-hold: the replica's gates hold the flying capacitor's plates a (at rp) and b (at
* rn) as they are at the end of ph2, so pair and switched capacitors see one reference difference;
* it follows them only in phs, the last 12 to 22 ns of ph2 (clkgen bench)
* TG nfet W=1 || pfet_lvt W=2 (about 1.5 kOhm into 1 pF, 1.5 ns); 5 MIM units (1 pF) a side against
* the pair's gates (0.15 pF): a chop edge, 2 to 4 ns into phs, shares them and phs restores them
xshp a hp phs phsb vdd vss sw_tg wn=1 wp=2
xshn b hn phs phsb vdd vss sw_tg wn=1 wp=2
* half-size dummies on the held side, gates on the opposite lines: they take back the charge that
* the switches' channels leave on hp, hn as they open (without them the held difference rose
* 6 mV, 4 %, and its mean 6 mV)
xdnp hp phsb hp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpp hp phs hp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnn hn phsb hn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpn hn phs hn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica gm_half (the ladder's unit, G = f_clk C_sc) between two choppers on the same phases: the held references
* in, drains to X+ (xp) and X- (xn), so its offset (sinks' mismatch) is chopped out
xchi hp hn gip gin c1 c1b c2 c2b vdd vss chopper
xg vss gip gin dp dn vtm vtcm0 vtcm1 vtcm2 vtcm3 vbn gm_half
* the output chopper makes before it breaks: straight while c2 is low, crossed while c1 is low, so
* both conduct in the gaps; broken, the drains' 40 uA had nowhere to go for the gap and the
* high-impedance drains collapsed at every chop edge (R36)
xcho dp dn xp xn c2b c2 c1b c1 vdd vss chopper
* load and common-mode feedback of a half cell, on the X side of the output chopper
xl vdd vss xp xn vcmfb vbpcm gm_load n=1
* cascode gates through their own RC: X's switched-capacitor kicks reach the cascodes' gates
* (95 mVpp on a shared cascode line, 14 on vbpc, in an earlier cut) and, from there, every ladder
* cell and vtune
* l=100 um of res_high_po (about 101 kOhm) and 10 MIM units (2 pF): 0.2 us, 20 x at 16 MHz
xrbp vbpc vbpcm vss sky130_fd_pr__res_high_po_0p35 l=100
xcbp vbpcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* triode gates through their own RC, for the same reason: the chopper's edges at the pair's sources
* reach vtune and the finger lines through the triodes' channels (18 mVpp on the finger line)
xrvt vtune vtm vss sky130_fd_pr__res_high_po_0p35 l=100
xcvt vtm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf0 vtc0 vtcm0 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf0 vtcm0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf1 vtc1 vtcm1 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf1 vtcm1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf2 vtc2 vtcm2 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf2 vtcm2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf3 vtc3 vtcm3 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf3 vtcm3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* cmfb: as a ladder node's
xcm vdd vss xp xn vcm vcmfb vbn cmfb
* switched-capacitor resistors, f_clk C_sc from X+ to vrefn and from X- to vrefp: in balance the
* pair's charge G (vrefp - vrefn) T equals C_sc's, so G = f_clk C_sc; G too large drives X+ above
* X-. Their plate samples sp, sn are what the loop amplifier compares
xsc xp xn rp rn sp sn a b ph1 ph1b ph2 ph2b vdd vss sc_res
* X smoothing: 50 MIM units floating (10.3 pF, 20.6 pF a side differentially): X's ramp through ph1,
* which the plate samples lag, stays near 0.4 mV/ns
xcx xp xn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=50 mult=50
* reset: X+ shorted to X- while run is low; the cmfb holds their mean at vcm (tying each to vcm pushed
* the nodes' start-up current into the reference string: notes/master-reset.md)
xr1 xp xn runb run vdd vss sw_tg
.ends master

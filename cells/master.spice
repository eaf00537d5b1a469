* master: the tuning loop's replica transconductor against two switched-capacitor resistors
.subckt master vdd vss vrefp vrefn vcm xp xn vtune vtc0 vtc1 vtc2 vbn vbnc vbpc ph1 ph1b ph2 ph2b
+ c1 c1b c2 c2b rst rstb
* replica gm_pair (as in the ladder) between two choppers on the same phases: vrefp - vrefn in,
* drains to X+ (xp) and X- (xn), so its offset (sinks' mismatch) is chopped out
xchi vrefp vrefn gip gin c1 c1b c2 c2b vdd vss chopper
xg vss gip gin dp dn vtm vtcm0 vtcm1 vtcm2 vbn vbncm gm_pair
xcho dp dn xp xn c1 c1b c2 c2b vdd vss chopper
* loads and common-mode feedback of a full cell, on the X side of the output chopper
* loads: 2 units, one a half cell of pairs
xl vdd xp xn vcmfb vbpcm gm_load n=2
* cascode gates through their own RC: X's switched-capacitor kicks reach the cascodes' gates
* (95 mVpp on the shared vbnc line, 14 on vbpc) and, from there, every ladder cell and vtune
* l=100 um of res_high_po (about 100 kOhm) and 10 MIM units (2 pF): 0.2 us, 20 x at 16 MHz
xrbc vbnc vbncm vss sky130_fd_pr__res_high_po_0p35 l=100
xcbc vbncm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrbp vbpc vbpcm vss sky130_fd_pr__res_high_po_0p35 l=100
xcbp vbpcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* triode gates through their own RC, for the same reason: the chopper's edges at the pair's sources
* reach vtune and the finger lines through the triodes' channels (18 mVpp on the finger line); the
* RC's 0.2 us pole is far above the tuning loop's crossover
xrvt vtune vtm vss sky130_fd_pr__res_high_po_0p35 l=100
xcvt vtm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf0 vtc0 vtcm0 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf0 vtcm0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf1 vtc1 vtcm1 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf1 vtcm1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xrf2 vtc2 vtcm2 vss sky130_fd_pr__res_high_po_0p35 l=100
xcf2 vtcm2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* cmfb: 15 uA, as a ladder node's
xcm vdd vss xp xn vcm vcmfb vbn cmfb
* switched-capacitor resistors to the opposite references, f_clk C_sc each: at X+ = X- = vcm,
* G (vrefp - vrefn) / 2 = f_clk C_sc (vrefp - vrefn) / 2, so G = f_clk C_sc; G too large drives
* X+ above X-, and the loop OTA then lowers vtune
xscp xp vrefn ph1 ph1b ph2 ph2b vdd vss sc_res
xscn xn vrefp ph1 ph1b ph2 ph2b vdd vss sc_res
* X smoothing: 25 MIM units floating (10.3 pF a side differentially): 48 mV of charge-sharing kick
* a cycle, pole at 1.5 MHz with the 10 kOhm of the SC resistors, well above the loop's crossover
* (near 120 kHz: notes/vtune-ripple.md)
xcx xp xn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=25 mult=25
* reset (R8): X+ shorted to X- while rst; the cmfb holds their mean at vcm (tying each to vcm pushed
* the nodes' start-up current into the reference string: notes/master-reset.md)
xr1 xp xn rst rstb vdd vss sw_tg
.ends master

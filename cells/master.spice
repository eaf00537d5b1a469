* master: the tuning loop's replica transconductor, balanced against two switched-capacitor
* resistors.  Ports: vdd vss vrefp vrefn vcm xp xn vtune vtc0 vtc1 vtc2 vbn vbnc vbpc ph1 ph1b ph2
* ph2b c1 c1b c2 c2b rst rstb.  A gm_pair (as in the ladder) is driven by vrefp - vrefn through the
* input chopper; its drains reach X+ (xp) and X- (xn) through the output chopper (same phases), so
* its offset (sinks' mismatch) is chopped out.  X+ goes to vrefn and X- to vrefp through f_clk C_sc
* each: at X+ = X- = vcm, G (vrefp - vrefn) / 2 = f_clk C_sc (vrefp - vrefn) / 2, so G = f_clk C_sc.
* G too large drives X+ above X-: the loop OTA then lowers vtune.  While rst: X+ shorted to X-.
.subckt master vdd vss vrefp vrefn vcm xp xn vtune vtc0 vtc1 vtc2 vbn vbnc vbpc ph1 ph1b ph2 ph2b
+ c1 c1b c2 c2b rst rstb
xchi vrefp vrefn gip gin c1 c1b c2 c2b vdd vss chopper
xg vss gip gin dp dn vtune vtc0 vtc1 vtc2 vbn vbnc gm_pair
xcho dp dn xp xn c1 c1b c2 c2b vdd vss chopper
* loads and common-mode feedback of a full cell, on the X side of the output chopper
xl1 vdd xp xn vcmfb vbpc gm_load
xl2 vdd xp xn vcmfb vbpc gm_load
xcm vdd vss xp xn vcm vcmfb vbn cmfb
* switched-capacitor resistors to the opposite references
xscp xp vrefn ph1 ph1b ph2 ph2b vdd vss sc_res
xscn xn vrefp ph1 ph1b ph2 ph2b vdd vss sc_res
* X smoothing: 25 MIM units floating (10.3 pF a side differentially): 48 mV of charge-sharing kick
* a cycle, pole at 1.5 MHz with the 10 kOhm of the SC resistors, well above the loop's 80 kHz
xcx xp xn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=25 mult=25
* reset (R8): X+ shorted to X- while rst; the cmfb holds their mean at vcm.  (Tying each to vcm, as
* first planned, pushed the nodes' start-up current into the reference string: notes/master-reset.md)
xr1 xp xn rst rstb vdd vss sw_tg
.ends master

* sc_res: switched-capacitor resistor, R = 1 / (f_clk C_sc), from x to vref
.subckt sc_res x vref ph1 ph1b ph2 ph2b vdd vss
* C_sc = 30 units of 10 x 10 um (6.18 pF at tt): f_clk C_sc = 98.9 uS = G of the replica gm_pair;
* bottom plate on vref, a fixed voltage, so its parasitic does not count
xc t vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30
* nfet W=8 L=0.15 || pfet_lvt W=16 L=0.35: about 200 Ohm, tau = 1.2 ns against 6.2 pF: 8 tau in
* 10 ns of each 31 ns phase at tt (R5: the ss_cold case is checked by the master bench)
* ph1: top plate to x
xn1 t ph1 x vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 t ph1b x vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ph2: top plate back to vref, moving C_sc (v(x) - vref) a cycle
xn2 t ph2 vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 t ph2b vref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends sc_res

* sc_res: switched-capacitor resistor pair, R = 1 / (f_clk C_sc) from X+ to vrefn and from X- to vrefp; plates a, b
.subckt sc_res xp xn vrefp vrefn sp sn a b ph1 ph1b ph2 ph2b vdd vss
* a flying capacitor, C_sc / 2 between plates a and b: across vrefp, vrefn in ph2, across X-, X+ in
* ph1. It moves C_sc / 2 (vd(end of ph2) - v(a, b)(end of ph1)) a cycle into X- and out of X+,
* as two grounded C_sc to the opposite references would, but no common-mode charge: grounded
* plates took more from vrefp than they gave vrefn whenever X sat off vcm, and the references'
* mean at the end of ph2 moved 16 mV off vcm (G -4 %: notes/master-reference-dip.md)
* 15 units (3.09 pF at tt: f_clk C_sc = 98.9 uS with C_sc = 30 units), as 8 and 7 units turned
* opposite ways, so the bottom plates' parasitic falls on both sides alike
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8 mult=8
xc2 b a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7
* ph2: plates to the references. The replica's gates hold the plates as they leave the references,
* so the plates need not settle exactly (the references' own values at that instant left 9 mV
* between them at ss_cold, 6 % of the balance: notes/master-plate-settling.md); lvt nMOS: at
* ss_cold, 1.62 V, the standard one hardly conducts near 0.8 V
* nfet_lvt W=4 L=0.15 || pfet_lvt W=8 L=0.35 each: about 0.4 kOhm at tt, tau 1.2 ns for the pair of
* switches against C_sc / 2 in series with the reservoir, at least 10 tau before ph2 ends at every
* corner; their charge injection differs between the two plates by about 15 fF per volt of
* the difference (0.5 %)
xna2 a ph2 vrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 a ph2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2 b ph2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 b ph2b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ph1: plates to X, the same size: the plates must follow X closely at the end of ph1, or their
* samples lag them (a plate still settling moved the samples by 5 mV, 3 % of the balance, with
* 0.8 kOhm: notes/master-plate-settling.md)
xna1 a ph1 xn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa1 a ph1b xn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnb1 b ph1 xp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb1 b ph1b xp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* plate samples: csp, csn follow b, a through ph1 and keep them at the end of ph1, the instant the
* plates leave X; in ph2 each is shared with sp, sn (the loop amplifier's gates and one unit), so
* sp - sn carries the plates' difference, filtered, never X's ramp or the references
* sampling switches nfet_lvt W=4 || pfet_lvt W=8: about 0.4 kOhm into 0.4 pF, 0.16 ns: they lag X's
* ramp (about 0.3 mV/ns) by 0.05 mV
xnsp b ph1 csp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsp b ph1b csp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsn a ph1 csn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsn a ph1b csn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cs: 2 units (0.41 pF), a fifth of what s holds with the amplifier's gate and its unit: s moves a
* fifth of the way a cycle (4.5 cycles, 0.3 us)
xcsp csp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
xcsn csn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2
* transfer on ph2, minimum TGs
xntp csp ph2 sp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptp csp ph2b sp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xntn csn ph2 sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptn csn ph2b sn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s: one unit beside each of the amplifier's input gates (about 1.4 pF)
xcop sp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcon sn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends sc_res

* chopper: a to b straight on c1, crossed on c2 (non-overlapping, from clkgen)
.subckt chopper ap an bp bn c1 c1b c2 c2b vdd vss
* transmission gates: at the master's input (vrefp/vrefn to its pair's gates) and output (pair
* drains to X+/X-) both sides sit at 0.8 to 1.1 V, where an nfet alone has little overdrive at
* 1.62 V (R5)
* nfet_lvt W=4 L=0.15 || pfet_lvt W=8 L=0.35: the standard nfet's Vgs near vcm was about Vth at
* ss_cold, leaving the pMOS alone (R36); the output chopper carries the pair's 40 uA bias
* straight, on c1
xn1 ap c1 bp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 ap c1b bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 an c1 bn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 an c1b bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* crossed, on c2
xn3 ap c2 bn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 ap c2b bn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 an c2 bp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 an c2b bp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends chopper

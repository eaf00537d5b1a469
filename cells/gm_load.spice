* gm_load: cascoded pMOS load for one half cell of transconductors
.subckt gm_load vdd vss outp outn vcmfb vbpc n=1
* n: units in parallel, one per half cell of pairs on the node, as one instance (every device
* m = mult = n: n times the current and the junctions, mismatch as the mean of n units;
* notes/sim-unit-multiplicity.md)
* 40 uA a side, all of it from the node's cmfb (vcmfb): with three quarters on a fixed gate the
* ladder had a latched operating point (notes/ladder-cm-latch.md)
* main W=90 L=4: 30 uA at vdsat 0.15 to 0.2 V; L=4 for flicker
xp1 ap vcmfb rp1 vdd sky130_fd_pr__pfet_01v8 w=90 l=4 m={n} mult={n} ad=26.1 as=26.1 pd=180.58 ps=180.58
xp2 an vcmfb rp2 vdd sky130_fd_pr__pfet_01v8 w=90 l=4 m={n} mult={n} ad=26.1 as=26.1 pd=180.58 ps=180.58
* W=30 L=4 beside it: 10 uA, same density
xq1 ap vcmfb rq1 vdd sky130_fd_pr__pfet_01v8 w=30 l=4 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
xq2 an vcmfb rq2 vdd sky130_fd_pr__pfet_01v8 w=30 l=4 m={n} mult={n} ad=8.7 as=8.7 pd=60.58 ps=60.58
* degeneration, one resistor unit (res_high_po_0p69 l=8, 4.3 kOhm) to 10 uA: 0.04 V. k units in parallel
* are one resistor of k times the width (0.69 k): the kit's resistor takes no m, and its mult only
* scales the mismatch (a sweep of 3 units against w = 2.07: 1.2 % apart)
xrl1 vdd rp1 vss sky130_fd_pr__res_high_po w={0.69*3*n} l=8
xrl2 vdd rp2 vss sky130_fd_pr__res_high_po w={0.69*3*n} l=8
xrl3 vdd rq1 vss sky130_fd_pr__res_high_po w={0.69*n} l=8
xrl4 vdd rq2 vss sky130_fd_pr__res_high_po w={0.69*n} l=8
* cascode W=60 L=1 lvt: vdsat 0.11 to 0.15 V at 40 uA; gm*ro on the load keeps the node's A0 (at
* L=0.5 its gds was 55 uS a unit)
xc1 outp vbpc ap vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 m={n} mult={n} ad=17.4 as=17.4 pd=120.58 ps=120.58
xc2 outn vbpc an vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 m={n} mult={n} ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends gm_load

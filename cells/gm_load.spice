* gm_load: cascoded pMOS load for one half cell of transconductors
.subckt gm_load vdd outp outn vcmfb vbpc n=1
* n: units in parallel, one per half cell of pairs on the node, as one instance (every device
* m = mult = n: n times the current and the junctions, mismatch as the mean of n units;
* notes/sim-unit-multiplicity.md)
* gate vcmfb from the node's cmfb: the loads supply exactly what the sinks draw
* W=16 L=1: 30 uA at vdsat 0.2 V (headroom at the node's highest excursion), L=1 for low flicker
xp1 ap vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m={n} mult={n} ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 an vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m={n} mult={n} ad=4.64 as=4.64 pd=32.58 ps=32.58
* W=16 L=1 lvt cascode: gm*ro gain on the load (L=0.5 held a half-cell node's A0 to 39.9 dB, L=1
* gives 43.1: notes/integrator-a0.md), low Vsg so vbpc sits well above ground
xc1 outp vbpc ap vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m={n} mult={n} ad=4.64 as=4.64 pd=32.58 ps=32.58
xc2 outn vbpc an vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m={n} mult={n} ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends gm_load

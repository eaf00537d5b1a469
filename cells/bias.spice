* bias: the cells' gate lines from replicas of their devices at 10 uA, vcm between two replicas
.subckt bias vdd vss iref vbn vbp vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc ib_fb
* iref: 10 uA into the pin from the bench
* ---- vbn: every sink's gate (gm_half, gm_pair, gm_in, cmfb tails, master references)
* the sink unit: nfet W=20 L=4 over four res_high_po_0p69 l=2 in series (about 5.9 kOhm, 0.06 V at
* 10 uA): a half cell's sink (W=80 nf=2 over one unit, 40 uA) at a quarter of its current
xn0 vbn vbn r0a vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr0a r0a r0b vss sky130_fd_pr__res_high_po_0p69 l=2
xr0b r0b r0c vss sky130_fd_pr__res_high_po_0p69 l=2
xr0c r0c r0d vss sky130_fd_pr__res_high_po_0p69 l=2
xr0d r0d vss vss sky130_fd_pr__res_high_po_0p69 l=2
* 2 kOhm of poly between pin and diode (l=1 at 0.35 um)
xri iref vbn vss sky130_fd_pr__res_high_po_0p35 l=1
* ---- every other current: sink units on vbn (each W=20 L=4 over the same four resistors, 10 uA)
* pb: pMOS mirror master, 10 uA into a W=4 L=2 diode (long for matching of its 10 and 5 uA outputs)
xn1 pb vbn r1a vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1a r1a r1b vss sky130_fd_pr__res_high_po_0p69 l=2
xr1b r1b r1c vss sky130_fd_pr__res_high_po_0p69 l=2
xr1c r1c r1d vss sky130_fd_pr__res_high_po_0p69 l=2
xr1d r1d vss vss sky130_fd_pr__res_high_po_0p69 l=2
xp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA to the loop OTA (its Gm sets the fine loop's gain a chop period), 5 uA to the window comparator
xp2 ib_ota pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 ib_wc pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA to the finger lines' buffer (finger_buf)
xp5 ib_fb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- vbp: the loads' gate level at their current (the cmfb drives vcmfb near it), from a copy of
* a load unit's device at a third of its current (pfet W=30 L=4 over one res_high_po_0p69 l=8,
* 10 uA); node 1's bare sink replica takes 10 uA from another copy on this gate
xn2 vbp vbn r2a vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2a r2a r2b vss sky130_fd_pr__res_high_po_0p69 l=2
xr2b r2b r2c vss sky130_fd_pr__res_high_po_0p69 l=2
xr2c r2c r2d vss sky130_fd_pr__res_high_po_0p69 l=2
xr2d r2d vss vss sky130_fd_pr__res_high_po_0p69 l=2
xp4 vbp vbp rp4 vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xr4 vdd rp4 vss sky130_fd_pr__res_high_po_0p69 l=8
* ---- vbpc: the loads' cascode gate, from the top: the load's main device is left about 0.31 V
* (31 kOhm at 10 uA, res_high_po_0p35 l=30: at 0.27 V its margin was 40 mV and the node's cmfb drove
* the controlled device into triode) and the cascode's own Vsg under that, from an lvt pfet diode at
* the cascode's density (W=15 L=1 at 10 uA, the load's W=60 at 40 uA), body on vdd as there
xn3 vbpc vbn r3a vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3a r3a r3b vss sky130_fd_pr__res_high_po_0p69 l=2
xr3b r3b r3c vss sky130_fd_pr__res_high_po_0p69 l=2
xr3c r3c r3d vss sky130_fd_pr__res_high_po_0p69 l=2
xr3d r3d vss vss sky130_fd_pr__res_high_po_0p69 l=2
xp5 vbpc vbpc pc vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xr5 vdd pc vss sky130_fd_pr__res_high_po_0p35 l=30
* ---- vcm, the common mode of every node and of the master: midway between the lowest level a
* node's gate may reach (the bottom replica) and the highest level its output may reach (the top
* replica), so both sides of the swing keep the same margin at every corner and supply (R29, R38)
* bottom: a pair device's Vgs at the pair's density (lvt W=7.5 L=2 at 10 uA, the half cell's W=30 at
* 40 uA; body on source, deep n-well as the pair) over 8 kOhm (0.08 V at 10 uA, res_high_po_0p35
* l=7). The replicas are not exact: the top one reads the cascodes' edge high and the bottom one the
* sinks' low, so the bottom's resistor is sized where the node's two margins come out equal (integ
* bench: the sink's and the cascode's vds - vdsat, 149 and 159 mV at ss_hot, 286 and 291 at tt, dev)
xp6 vbot pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6 vbot vbot s6 s6 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
xr6 s6 vss vss sky130_fd_pr__res_high_po_0p35 l=7
* top: the cascode's gate plus its threshold, from an lvt pfet follower on vbpc (W=15 L=1 at 5 uA,
* body on vdd as the cascodes'): the level where the loads' cascodes leave saturation
xp7 vtop pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 vss vbpc vtop vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* the midpoint: two 200 kOhm (res_high_po_0p35 l=199), under 2 uA from the replicas; vcm feeds
* gates only
xr7 vbot vcm vss sky130_fd_pr__res_high_po_0p35 l=199
xr8 vcm vtop vss sky130_fd_pr__res_high_po_0p35 l=199
* ---- window levels for the comparator, fractions of vdd: 72 units of 5 kOhm (l=5 um at 0.35 um),
* vwl at 41, vwh at 58
xr9 vwl vss vss sky130_fd_pr__res_high_po_0p35 l=205
xr11 vwh vwl vss sky130_fd_pr__res_high_po_0p35 l=85
xr12 vdd vwh vss sky130_fd_pr__res_high_po_0p35 l=70
* ---- vpreset: where the triodes have 0.45 V of overdrive at the pairs' source level, so the code
* search leaves them there at every corner and supply (R1): the triodes' source level, plus their
* threshold, plus 0.45 V
* the source level: an lvt nfet at the pair's density (W=7.5 L=2 at 10 uA, body on its source)
* following vcm
xn7 vdd vcm vs7 vs7 sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
* 20 uA sunk there (two sink units): 10 for the follower, 10 from the stack above it
xn7s vs7 vbn r7a vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xr7a r7a r7b vss sky130_fd_pr__res_high_po w=1.38 l=2
xr7b r7b r7c vss sky130_fd_pr__res_high_po w=1.38 l=2
xr7c r7c r7d vss sky130_fd_pr__res_high_po w=1.38 l=2
xr7d r7d vss vss sky130_fd_pr__res_high_po w=1.38 l=2
* the threshold: an lvt nfet diode with its body on vss as the triodes', W=2 L=4 at 10 uA (near
* weak inversion, Vgs about Vth)
xn8 t8 t8 vs7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the overdrive: 45 kOhm at 10 uA (res_high_po_0p35 l=44)
xr15 tp t8 vss sky130_fd_pr__res_high_po_0p35 l=44
* 20 uA into tp (two of pb's 10 uA units): 10 down the stack, 10 down the level shift below
xp10 tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* level shift down by the output follower's Vsg: an lvt pfet diode at its density (W=8 L=0.5 at
* 10 uA against W=40 at 50 uA, body on its source), over a 10 uA sink unit
xp11 vpg vpg tp tp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn9 vpg vbn r9a vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr9a r9a r9b vss sky130_fd_pr__res_high_po_0p69 l=2
xr9b r9b r9c vss sky130_fd_pr__res_high_po_0p69 l=2
xr9c r9c r9d vss sky130_fd_pr__res_high_po_0p69 l=2
xr9d r9d vss vss sky130_fd_pr__res_high_po_0p69 l=2
* output: a pMOS source follower from vpg, 50 uA, about 2 kOhm out, so vpreset = tp. The code search
* holds vtune here while each code change charges a finger line (about 3 pF) from it: a string's
* 72 kOhm tap sagged 164 mV and took 1 us to return (notes/preset-buffer.md)
* W=20 L=2 pMOS: 50 uA, five of pb's units
xp9 vpreset pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W=40 L=0.5 lvt follower, body on its source (a well of its own)
xpf vss vpg vpreset vpreset sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vprl: 2.5 mV under vpreset (2 kOhm over 1 MOhm, 1.3 uA), the loop integrator's reset level
* (notes/top-op-event-alternation.md, notes/preset-buffer.md)
xr13 vpreset vprl vss sky130_fd_pr__res_high_po_0p35 l=1
xr14 vprl vss vss sky130_fd_pr__res_high_po_0p35 l=1000
* decoupling, 10 MIM units (2 pF) each: vcm, vpreset and the three gate lines
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc2 vpreset vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc5 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
.ends bias

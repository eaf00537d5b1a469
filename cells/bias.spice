* bias: bias currents from iref and reference voltages from two resistor strings
.subckt bias vdd vss iref vbn vbnc vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc
* 110 uA at tt (budget 0.12 mA); iref: 10 uA sunk by the bench
* W=2.67 L=1 diode: the sink unit's current density (3.75 uA/um), 10 uA
xn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.774 as=0.774 pd=5.92 ps=5.92
* vbn, every sink's gate, is iref's diode (sinks are W=8 L=1 at 30 uA); 1 kOhm of poly between
* pin and diode
xri iref vbn vss sky130_fd_pr__res_high_po_0p35 l=1
* pMOS mirror master at 10 uA (W=4 L=2: long for matching of the two 5 uA outputs)
xn1 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.774 as=0.774 pd=5.92 ps=5.92
xp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA each to the loop OTA and the window comparator
xp2 ib_ota pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 ib_wc pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbpc, the loads' cascode gate: a pfet diode at 10 uA, W=20 L=1 (near weak inversion): Vsg 1.11 V
* at tt, the loads' source devices keep 0.39 V (vdsat 0.21) and their cascodes reach 1.18 V at the
* node
xn2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.774 as=0.774 pd=5.92 ps=5.92
xp4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vbnc, the pairs' cascode gate: an nfet over an lvt nfet diode at 10 uA (W=8 L=1 each): 1.33 V at
* tt, so the pairs' drains sit at 0.65 V (their sources reach 0.52 V at the largest swing) and the
* nodes may fall to 0.75 V
xp5 vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 vbnc vbnc nm vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 nm nm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* reference string, fractions of vdd: 72 units of 5 kOhm (l=5 um at 0.35 um) from vss to vdd,
* 5 uA at 1.8 V; vcm at tap 38. It feeds gates only.
xr1 vcm vss vss sky130_fd_pr__res_high_po_0p35 l=190
xr4 vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=170
* control string, the same units: vwl 41, vwh 58, and vpg 31 for the preset follower. Apart from
* the reference string: the held benches' 1 Ohm switch holds vtune away from vpreset, which on one
* string moved vcm by 46 mV (notes/preset-string.md)
xr5 vpg vss vss sky130_fd_pr__res_high_po_0p35 l=155
xr9 vwl vpg vss sky130_fd_pr__res_high_po_0p35 l=50
xr6 vwh vwl vss sky130_fd_pr__res_high_po_0p35 l=85
xr8 vdd vwh vss sky130_fd_pr__res_high_po_0p35 l=70
* vpreset: a pMOS source follower from vpg, 50 uA, about 2 kOhm out. The code search holds vtune
* here while each code change charges a finger line (about 3 pF) from it: the string's 72 kOhm tap
* sagged 164 mV and took 1 us to return, and three of four decisions read a G too small
* (notes/preset-buffer.md). vpreset = 31/72 vdd + Vsg: 1.27 V at tt, 1.19 ss_hot, 1.39 ss_cold,
* 1.37 ff_cold (the lvt Vsg is 0.2 V higher at -40 C)
* W=20 L=2 pMOS: 50 uA, ten units of the 5 uA outputs
xp8 vpreset pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W=40 L=0.5 lvt follower, body on its source (a well of its own): Vsg 0.51 V at tt (the standard
* pMOS gave 1.06 V)
xpf vss vpg vpreset vpreset sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vprl: 2.5 mV under vpreset (2 kOhm over 1 MOhm, 1.3 uA), the loop integrator's reset level: in
* reset its output then sits clearly under the sign comparator's threshold (vpreset), where at the
* threshold the operating point alternated with the logic without end (notes/top-op-event-
* alternation.md); 6 mV tipped the first decision at tt (notes/preset-buffer.md)
xr10 vpreset vprl vss sky130_fd_pr__res_high_po_0p35 l=1
xr11 vprl vss vss sky130_fd_pr__res_high_po_0p35 l=1000
* decoupling, 10 MIM units (2 pF) each
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc4 vpreset vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* the cascode gate lines too: every ladder cell's cascodes and the master's (through its RC)
xc6 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc7 vbpc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
.ends bias

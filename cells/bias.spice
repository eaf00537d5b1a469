* bias: bias currents from iref and reference voltages from two resistor strings
.subckt bias vdd vss iref vbn vbnc vbpc vcm vrefp vrefn vpreset vwl vwh ib_ota ib_wc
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
* 5 uA at 1.8 V.
* Taps in units from vss: rn 14, rp 24 (the buffers' inputs), vcm 38.  It feeds gates only.
xr1 rn vss vss sky130_fd_pr__res_high_po_0p35 l=70
xr2 rp rn vss sky130_fd_pr__res_high_po_0p35 l=50
xr3 vcm rp vss sky130_fd_pr__res_high_po_0p35 l=70
xr4 vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=170
* control string, the same units: vwl 41, vpreset 52, vwh 58.  Apart from the reference string:
* the loop OTA's reset switch drives vpreset towards vtune (and a held bench's 1 Ohm switch holds
* vtune away from vpreset), which on one string moved vcm by 46 mV: notes/preset-string.md
xr5 vwl vss vss sky130_fd_pr__res_high_po_0p35 l=205
xr6 vpreset vwl vss sky130_fd_pr__res_high_po_0p35 l=55
xr7 vwh vpreset vss sky130_fd_pr__res_high_po_0p35 l=30
xr8 vdd vwh vss sky130_fd_pr__res_high_po_0p35 l=70
* vrefp/vrefn buffers: the master's SC resistors draw 12.5 uA from vrefp and return it to vrefn
* (G (vrefp - vrefn) / 2), which moved the bare string by volts (notes/reference-buffers.md).
* pMOS lvt followers, body on source, W=40 L=0.5 at 30 uA: 1/gm about 1.3 kOhm; both shift by one
* Vsg (0.48 V), so vrefp - vrefn stays the taps' 10 units (0.25 V at 1.8 V), less the load's share
xp6 vrefp pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xf1 vss rp vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp7 vrefn pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xf2 vss rn vrefn vrefn sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* decoupling, 10 MIM units (2 pF) each: the master's chopper draws gate charge from vrefp/vrefn
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc2 vrefp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc3 vrefn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc4 vpreset vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* the cascode gate lines too: every ladder cell's cascodes and the master's (through its RC)
xc6 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xc7 vbpc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
.ends bias

* loop_ota: folded-cascode OTA, the tuning loop's integrator
.subckt loop_ota vdd vss inp inn out ib ion irel vpreset

* --- bias from ib: nfet_01v8 2/4 units; ratios are whole units (m= is fine off the signal path)
* ib: 10 uA sourced in by the bias block (Gm sets the fine loop's gain a chop period:
* notes/loop_ota-double-bias.md); budget <= 30 uA with ib, 18.9 used (loop_ota bench, tt)
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units: the 10 uA diode
xmt t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 unit: tail 2.5 uA, 1.25 uA a side, with room to spare at vcm 0.85..1.05
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 unit: 2.5 uA into the fold-source reference
xmb2 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=10: about 1.1 uA into the pMOS cascode-bias diode (value not critical)
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
* the fold sources' own device as reference: 2.5 uA each side
xmpcb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* W/L=1/4: Vsg 0.15 V above the cascodes', so the fold sources keep 0.11..0.17 V over corners
xmpn vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* two fingers of the fold source: 0.62 uA into the nMOS cascode-bias diode
xmnb vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
* W/L=1/38: vbnc 0.88 V, 0.26 V across the mirror devices (vdsat 0.14)

* --- input pair: nfet_01v8_lvt in weak inversion; Gm = gm of one device
* no feedback capacitor: a gm-C integrator of the master's plate samples' difference on the loop's hold
* capacitor (8.2 pF in hound_ladder; the loop_ota bench loads it with 20 pF);
* out rises when v(inp) > v(inn); Gm 29 uS at tt, 32 at ff_cold (loop_ota bench), systematic offset <= 1 mV (R1)
xm1 f1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 f2 inn t vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* W=40 L=4: weak inversion at 1.25 uA, Gm 29 uS; 160 um2 each: 0.6 mV of the 0.7 mV random offset (1 sigma)

* --- fold sources and cascodes (pfet_01v8)
xmp1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmp2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
* W=64 L=8: 2.35 uA = 1.25 pair + 1.1 branch; 512 um2 for matching
xmpc1 a vbpc f1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc2 out vbpc f2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W=8 L=1: 1.1 uA in weak inversion (gm about 19 uS, well above the fold's gds); saturated near 0.1 V

* --- wide-swing nMOS cascode mirror, diode side at a; out range 0.6 V .. VDD-0.2 V (R1)
xmnc1 a vbnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc2 out vbnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=4 L=1: low vdsat; out keeps its gain down to about 0.4 V
xmn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 n2 a vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=4 L=20: gm/Id 12, so their mismatch enters at 0.4 x; 80 um2 each

* --- integrate, hold and reset (R8): ion = 0 steers the tail off the pair, so out holds but for the
* fold and mirror branches' mismatch (out drifted 35 mV in a 0.25 us hold on 2 pF in the whole
* circuit at tt: notes/preset-buffer.md); irel = 0
* ties out to vpreset through a transmission gate (1.4..6 kOhm); in reset both are 0, so nothing
* winds up
xmonn ionb ion vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmonp ionb ion vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter for ionb; no static current
xmrln irelb irel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmrlp irelb irel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter for irelb; no static current
xmst vdd ionb t vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=2 L=0.5: gate at vdd lifts t to about 1 V and takes the tail; the pair is off and both branches equal
xsn out irelb vpreset vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp out irel vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* preset gate: lvt pMOS carries it at vpreset 0.9..1.4 V (1.4..6 kOhm at 1.62 V); nothing flows through it
.ends loop_ota

* clkgen: non-overlapping clocks for the tuning loop's switched capacitors and choppers

* private cells (clkgen_*), 1.8 V devices, sizes on the kit's model bins
* inverter; wn/wp/l on the kit's bins
.subckt clkgen_inv a y vdd vss wn=0.42 wp=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* y = not(a + b): a turns the line off (wna), b holds it off until the other phase's delayed line
* allows (wnb), the series pMOS (wp) turn it on
.subckt clkgen_nor2 a b y vdd vss wna=1 wnb=1 wp=1
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wna} l=0.15 ad={wna*0.29} as={wna*0.29} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wnb} l=0.15 ad={wnb*0.29} as={wnb*0.29} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* y = not(a.b): the pMOS on a turns the line off (wpa), the pMOS on b holds it (wpb), the series
* nMOS (wn) turn it on
.subckt clkgen_nand2 a b y vdd vss wpa=2 wpb=2 wn=0.7
xna y a n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb n b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends clkgen_nand2

* y = not(a.b + c), minimum: it only drives one 1/2.5 inverter
.subckt clkgen_aoi21 a b c y vdd vss
xna y a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clkgen_aoi21

* clocked inverter, minimum: y = not a while ck is high (ckb its complement), else y floats
.subckt clkgen_cinv a ck ckb y vdd vss
xn1 n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 y ck n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 p a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y ckb p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clkgen_cinv

.subckt clkgen vdd vss clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb
* ph1 = clk high, ph2 = clk low, non-overlapping (at least 0.5 ns aimed for, with 250 fF a line);
* ph1b/ph2b their complements for pMOS switches
* 74 transistors; 250 fF on each ph and c line (the master's switch gates are about 120 fF a line)
* few light, fast-snapping stages (it sits in every clocked whole-circuit transient): clk drives
* heavily loaded gates, two source followers, a resistor-limited inverter, an RC ramp and the
* two minimum NORs of phs and fd at the end (measurements: notes/clkgen-sim-cost.md)
* clkb, a soft inverter: W = 0.42 with 47 kOhm (l = 50) above and 19 kOhm (l = 20) below, into
* about 10 fF of gates: edges with tau 0.2 to 0.5 ns that follow clk's ramp. A plain CMOS
* inverter here snapped in 0.1 ns and cost 10 % of the whole-circuit run (notes/clkgen-sim-cost.md).
xcbp cbp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbrp cbp clkb vss sky130_fd_pr__res_high_po_0p35 l=50
xcbn cbn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbrn clkb cbn vss sky130_fd_pr__res_high_po_0p35 l=20
* clkd: clk through 24 kOhm (l = 25) into one 5 x 5 um MIM (53 fF) and 8 fF of gates, tau 1.5 ns.
* It ends ph1 about 1.2 ns after clk falls: ph1 ties C_sc to X, and the master's balance moves
* 1.7 % per ns of ph1 (notes/clkgen-sim-cost.md).  ph2 only resets C_sc and is about 3 ns shorter.
xdr clk clkd vss sky130_fd_pr__res_high_po_0p35 l=25
xdc clkd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* each of ph1b/ph2b inside its own phase's window: a line turns on only after its counterpart in
* the other phase (ph1 after ph2, ph1b after ph2b) has turned off, through an RC delay from that
* line itself; both lines of a phase turn off on the same clk edge.
* The four lines are each driven by one gate (no buffer chain): turn-off from clk, clkb or clkd,
* turn-on gated by the other phase's lines delayed by 1.5 to 2 ns (below). Turn-off W = 1 (nMOS)
* or 2 (pMOS): into 250 fF, ph2/ph2b off 1.3/1.9 ns after clk's mid-point, ph1b/ph1 4.3/4.5 ns
* after it (through clkd), at tt. Turn-on: ph1 side
* W = 2 (series pMOS) and 1.2 (series nMOS), 0.8 ns into the master's switches at tt, so that
* ph1 is fully on early; ph2 side W = 1 and 0.7, deliberately soft (2.9 and 1.3 ns): faster
* turn-on edges cost simulation time and buy nothing there (ph2 only resets C_sc to vref; its
* pMOS switch is fully on 5.7 ns after clk falls at ss_cold, 26 ns before ph2 ends).
* ph1 turns on after ph1b (its NOR input), which comes 1.6 ns after clk rises.
xg1b clkd ph2bd ph1b vdd vss clkgen_nand2 wpa=2 wpb=2 wn=1.2
xg1 ph1b ph2d ph1 vdd vss clkgen_nor2 wna=1 wnb=1 wp=2
xg2 clk ph1d ph2 vdd vss clkgen_nor2 wna=1 wnb=1 wp=1
xg2b clkb ph1bd ph2b vdd vss clkgen_nand2 wpa=2 wpb=2 wn=0.7
* source followers: ph2b rises with clk and ph1 falls with clkd (to within a Vt), in step with the
* NAND that turns the other line of the same phase off; W = 1 and 2, as strong as the gates' own
* turn-off devices
xf2b vdd clk ph2b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1 vss clkd ph1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* non-overlap delays: each line through 36 kOhm (l = 38, ph1 side) or 35 kOhm (l = 36, ph2 side)
* into one 5 x 5 um MIM (53 fF) plus the gate it holds: tau 2.0 and 1.9 ns, which set the gaps
* (ph2 off to ph1 on 0.68 ns at ff_cold to 1.88 ns at ss_hot, ph1 off to ph2 on 0.68 to 1.52 ns,
* 250 fF loads, clkgen bench, dev runs; l = 27 on the ph2 side left 0.39 ns at ff_cold, where
* res and cap are both low); linear RC, not long-channel ramps: they follow the kit's res/cap
* corners, not the transistors'
xr1 ph1 ph1d vss sky130_fd_pr__res_high_po_0p35 l=38
xr1b ph1b ph1bd vss sky130_fd_pr__res_high_po_0p35 l=38
xr2 ph2 ph2d vss sky130_fd_pr__res_high_po_0p35 l=36
xr2b ph2b ph2bd vss sky130_fd_pr__res_high_po_0p35 l=36
xc1 ph1d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1b ph1bd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 ph2d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2b ph2bd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* chop latch, open while ph1: chop changes just after clk rises, so it is caught whenever it
* arrives in ph1 and held through ph2; static (clocked keeper). q = chop, m = not chop.
* minimum sizes: each output drives one AOI input and one clocked inverter
xl1 chop ph1 ph1b m vdd vss clkgen_cinv
xl2 m q vdd vss clkgen_inv
xl3 q ph1b ph1 m vdd vss clkgen_cinv
* retiming window r: from clk's fall, vdd charges one MIM unit (10 x 10 um, 206 fF) through
* 101 kOhm (l = 100): tau = 20 ns; clk's rise empties it (nMOS W = 1: below threshold within about
* 0.5 ns, long before ph1 opens the latch). W = 0.42 pMOS: a switch in series with the resistor.
* The chopper's AOIs and phs (below) both start at r's crossing of about an nMOS threshold, taken
* by one skewed inverter (rb, rbb): the chopper's edges follow phs's start by the AOIs' and
* buffers' delay, inside phs, so the master's sample-and-hold restores the replica's gates at once
* (a chopper edge 6 ns before phs moved the master's balance 1.2 % between chopping on and off at
* tt, against 0.4 % inside it; on r itself the AOIs tripped 10 ns after phs at ss, 2 ns before
* ph2's end)
xwp rp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwr rp r vss sky130_fd_pr__res_high_po_0p35 l=100
xwc r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xwn r clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* c1/c2 (c1 = chop high, c2 = chop low, non-overlapping): an AOI pair that is both the non-overlap
* generator and the second latch: while rbb is high the latched chop turns the closing side off,
* and the other side turns on once the closing line, delayed by 1.3 ns (l = 24 into 5 x 5 um), is
* low; while rbb is low the pair holds its state.
* Buffers 1/2.5: 250 fF in about 1 ns (the chopper switches move only every 125 ns)
xa1 m rbb c2d x1 vdd vss clkgen_aoi21
xb1b x1 c1b vdd vss clkgen_inv wn=1 wp=2.5
xb1 c1b c1 vdd vss clkgen_inv wn=1 wp=2.5
xa2 q rbb c1d x2 vdd vss clkgen_aoi21
xb2b x2 c2b vdd vss clkgen_inv wn=1 wp=2.5
xb2 c2b c2 vdd vss clkgen_inv wn=1 wp=2.5
xrc1 c1 c1d vss sky130_fd_pr__res_high_po_0p35 l=24
xrc2 c2 c2d vss sky130_fd_pr__res_high_po_0p35 l=24
xcc1 c1d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc2 c2d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* phs: the end of ph2 only, from r's crossing to clk's rise: the window in which the master's input
* sample-and-hold follows its flying capacitor's plates. The switched capacitors kick the
* references at ph2's start; a sample that followed them through all of ph2 fed the replica a
* reference difference 10 % below the one the capacitors keep (notes/master-reference-dip.md).
* phs = not(clk + rb): it ends on clk's rise through one gate, as ph2 does. rb = not r from an
* inverter skewed to trip near an nMOS threshold (nMOS W = 2 against pMOS 0.42), as the AOIs do.
* Minimum gates otherwise: they drive two small switches (about 10 fF a line)
xsr r rb vdd vss clkgen_inv wn=2 wp=0.42
xsn clk rb phs vdd vss clkgen_nor2 wna=0.42 wnb=0.42 wp=0.84
xsi phs phsb vdd vss clkgen_inv
* fd = ph1 + (ph2 before r's crossing): the master's reference reservoir is fed then, and let go for
* phs. It comes back on with ph1, after the non-overlap gap: fed from clk's rise, as phs ends,
* the reservoir's switch met the sample-and-hold's and the sample took 7 mV of the bias block's
* references (notes/master-reference-dip.md). rbb = not rb: the same crossing as phs's; it also
* drives the chopper's AOIs
xsr2 rb rbb vdd vss clkgen_inv
xfy clk rbb fy vdd vss clkgen_nor2 wna=0.42 wnb=0.42 wp=0.84
xfn ph1 fy fdb vdd vss clkgen_nor2 wna=0.42 wnb=0.42 wp=0.84
xfi fdb fd vdd vss clkgen_inv
.ends clkgen

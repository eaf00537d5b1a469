model: ladder |H| and block parameters at the master's balance
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/integ3.spice
.include $ROOT/cells/integ4.spice
.include $ROOT/cells/integ5.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/master.spice
* three circuits, each with its own bias block; they share the supply and, after the master's run,
* the tuning line vtl
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- (1) tuning master, ideal loop
* the tuning master alone, its phases from clkgen on an ideal clock, its loop closed by an ideal
* integrator
iref1 0 ir1 10u
xb1 vdd 0 ir1 vbn1 vbp1 vbpc1 vcm1 vpre1 vprl1 vwl1 vwh1 ibo1 ibw1 ibf1 bias
* ibf1..3 (the finger buffer's bias) left open: tied to 0.8 V as the other outputs, this deck's
* operating points at tt stopped converging (notes/master-code-spread.md)
vo1 ibo1 0 0.8
vw1 ibw1 0 0.8
* ideal 16 MHz clk, and chop at clk/16, changing 0.6 ns after a clk rising edge as tune_ctrl gives
* it (clkgen moves its edges into ph2)
vclk clk 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
vchop chop 0 pulse(0 {vdd} 505.6n 0.2n 0.2n 499.8n 1u)
xcg vdd 0 clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb clkgen
* X+ and X- held together (run = 0) for the first 0.5 us, while the switched capacitors charge:
* without this start reset the X kick pulled vtune down to 0.8..1.0 V first
vrun run 0 pwl(0 0 0.5u 0 0.501u {vdd})
brunb runb 0 v = {vdd} - v(run)
* middle code 8: the top finger line at vtune, the others at 0
xm vdd 0 vcm1 sp sn vtm 0 0 0 vtcm vbn1 vbpc1 ph1 ph1b ph2 ph2b phs phsb fd fdb
+ c1 c1b c2 c2b run runb master
evtcm vtcm 0 vtm 0 1
* the plate samples' load: the loop amplifier's input gates (about 1.4 pF each)
csp sp 0 1.4p
csn sn 0 1.4p
* ideal integrator on the master's vtune: G too large drives sp above sn and lowers vtune;
* 100 uA/V into 20 pF (20 uA/V needed 12 us)
bint 0 vtm i = 100u*(v(sn)-v(sp))
ct vtm 0 20p
* the loop starts from vtune = 1.3 V
rtl vtm vt0 1g
vt0 vt0 0 1.3
.ic v(vtm)=1.3

* ---------------------------------------------------------------- (2) the transistor ladder
* the transistor ladder with the specification's source and load: |H| = |v(outp,outn)| / vid
* vtl: the tuning line of (2) and (3), set to the master's balance before any analysis below
vtl vtl 0 1.25
* middle code 8: vtc3 = vtune, vtc0 = vtc1 = vtc2 = 0
evtc3 vtc3 0 vtl 0 1
iref2 0 ir2 10u
xb2 vdd 0 ir2 vbn2 vbp2 vbpc2 vcm2 vpre2 vprl2 vwl2 vwh2 ibo2 ibw2 ibf2 bias
vo2 ibo2 0 0.8
vw2 ibw2 0 0.8
vid vx 0 dc 0 ac 1
vcmi cmi 0 0.9
ep sp cmi vx 0 0.5
en sn cmi vx 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
xl vdd 0 inp inn outp outn vtl 0 0 0 vtc3 vbn2 vbp2 vbpc2 vcm2 ladder
rl outp outn 10k
clp outp 0 2p
cln outn 0 2p

* ---------------------------------------------------------------- (3) blocks
* the blocks at the same vtune and code, for the state-space model (model/hlmodel.py)
iref3 0 ir3 10u
xb3 vdd 0 ir3 vbn3 vbp3 vbpc3 vcm3 vpre3 vprl3 vwl3 vwh3 ibo3 ibw3 ibf3 bias
vo3 ibo3 0 0.8
vw3 ibw3 0 0.8
* cmx: an ideal copy of vcm, the common mode of every ladder node (cmfb target)
ecm cmx 0 vcm3 0 1
vci ci 0 0.9
* vsw: the cells' differential input, AC 1 and swept in DC
vsw sw 0 dc 0 ac 1
ecp cp cmx sw 0 0.5
ecn cn cmx sw 0 -0.5
eip ip ci sw 0 0.5
ein in ci sw 0 -0.5
* gm_pair, gm_half, gm_in, outputs held at the node common mode: G(f) by AC, input capacitance
* (gm_pair, gm_half), and i(v_id) by a DC sweep for the cubic
* gm_pair: 0 V sources measure the input currents (ipa/ina) and the held outputs' currents (opa/ona)
vipa cp pai 0
vina cn pani 0
vopa pao cmx 0
vona paon cmx 0
xpa 0 pai pani pao paon vtl 0 0 0 vtc3 vbn3 gm_pair
* gm_half
viha cp hai 0
vinh cn hani 0
voha hao cmx 0
vonh haon cmx 0
xha 0 hai hani hao haon vtl 0 0 0 vtc3 vbn3 gm_half
* gm_in, inputs at the mixer's 0.9 V
vopi gio cmx 0
voni gion cmx 0
xgi 0 ip in gio gion vtl 0 0 0 vtc3 vbn3 gm_in
* the five nodes, inputs at their common modes, outputs shorted differentially by vsK (AC 1; CM left
* to the cmfb): node admittance Y_K = -2 i(vsK) per side (output conductance, and the termination
* cell for nodes 1 and 5; capacitance: MIM, cmfb units, devices, wire estimate)
xi1 vdd 0 ci ci cmx cmx o1p o1n vtl 0 0 0 vtc3 vbn3 vbp3 vbpc3 vcm3 integ1
vs1 o1p o1n dc 0 ac 1
xi2 vdd 0 cmx cmx cmx cmx o2p o2n vtl 0 0 0 vtc3 vbn3 vbp3 vbpc3 vcm3 integ2
vs2 o2p o2n dc 0 ac 1
xi3 vdd 0 cmx cmx cmx cmx o3p o3n vtl 0 0 0 vtc3 vbn3 vbp3 vbpc3 vcm3 integ3
vs3 o3p o3n dc 0 ac 1
xi4 vdd 0 cmx cmx cmx cmx o4p o4n vtl 0 0 0 vtc3 vbn3 vbp3 vbpc3 vcm3 integ4
vs4 o4p o4n dc 0 ac 1
xi5 vdd 0 cmx cmx o5p o5n vtl 0 0 0 vtc3 vbn3 vbp3 vbpc3 vcm3 integ5
vs5 o5p o5n dc 0 ac 1
* the nodes' differential short-circuit currents i_p - i_n = 2 i(vsK), as voltages for .noise: each
* node's short-circuit noise current (its pairs, loads and cmfb)
bn1 n1 0 v = 2 * i(vs1)
bn2 n2 0 v = 2 * i(vs2)
bn3 n3 0 v = 2 * i(vs3)
bn4 n4 0 v = 2 * i(vs4)
bn5 n5 0 v = 2 * i(vs5)
* one MIM unit (C_unit at this corner), and 4kT at this temperature from a 1 kOhm resistor
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ikt 0 kt dc 0 ac 1
rkt kt 0 1k

.control
set num_threads=1
* operating points by a pseudo-transient: gmin stepping reported success on garbage here
* (notes/operating-point.md).  The first without source stepping, as in the held benches: at
* ss_cold source stepping failed and left the pseudo-transient a start from which it failed too
* (notes/model-op-start.md)
optran 0 0 0 50n 20u 0
* (1) the master's balance: 0.5 us of reset, 13.5 us of loop from vtune = 1.3 V, vtune read as its
* mean over 12..14 us.  A slow tail (about 0.7 mV/us at 7 us, tt, with the bias of two strings) made
* a 7 us run too short; model/bench.py fails the run if the means over the last 1 us and the 1 us
* two before it differ by more than 1 mV.  This run costs most of the deck's time: the ladder and
* the blocks are simulated with it
save v(vtm)
tran 1n 14u
meas tran vt_hold avg v(vtm) from=12u to=14u
* files: two columns each (wrdata), in the run folder for model/bench.py
wrdata m_vtune.dat v(vtm)
set vth = $&vt_hold
destroy all
delete all
alter vtl dc = $vth
* the master's ideal integrator is a DC loop of gain 1e5 (100 uA/V into 1 GOhm): pin its vtune to
* the balance, or every later operating point's pseudo-transient of the whole deck takes about
* 18 s (notes/model-dc-sweep.md)
alter vt0 dc = $vth
alter rtl = 1
* the later operating points with source stepping first: without it one of the DC sweep's points
* at ff_cold took over 10 minutes (notes/model-op-start.md)
optran 0 0 1 50n 20u 0
* (2) and (3): one AC sweep for the ladder and every block
save v(outp) v(outn) i(vopa) i(vona) i(vipa) i(vina) i(voha) i(vonh) i(viha) i(vinh) i(vopi) i(voni)
+ i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vcu) v(vtl)
ac dec 50 10k 20meg
wrdata m_ladder.dat mag(v(outp,outn))
* G(f) of the three transconductors
let gp = i(vopa) - i(vona)
let gh = i(voha) - i(vonh)
let gi = i(vopi) - i(voni)
wrdata m_gpair_re.dat real(gp)
wrdata m_gpair_im.dat imag(gp)
wrdata m_ghalf_re.dat real(gh)
wrdata m_ghalf_im.dat imag(gh)
wrdata m_gin_re.dat real(gi)
wrdata m_gin_im.dat imag(gi)
* input capacitance
let cinp = i(vipa) - i(vina)
let cinh = i(viha) - i(vinh)
wrdata m_yinpair_im.dat imag(cinp)
wrdata m_yinhalf_im.dat imag(cinh)
* node admittances
let y1 = -2 * i(vs1)
let y2 = -2 * i(vs2)
let y3 = -2 * i(vs3)
let y4 = -2 * i(vs4)
let y5 = -2 * i(vs5)
wrdata m_y1_re.dat real(y1)
wrdata m_y1_im.dat imag(y1)
wrdata m_y2_re.dat real(y2)
wrdata m_y2_im.dat imag(y2)
wrdata m_y3_re.dat real(y3)
wrdata m_y3_im.dat imag(y3)
wrdata m_y4_re.dat real(y4)
wrdata m_y4_im.dat imag(y4)
wrdata m_y5_re.dat real(y5)
wrdata m_y5_im.dat imag(y5)
let ycu = -i(vcu)
wrdata m_cunit_im.dat imag(ycu)
* the cells' large-signal curves: i_p - i_n against v_id, at the usual tolerances (reltol 1e-3 of
* currents near 1e-5 A against a cubic term near 1e-6 A at 0.3 V): at reltol 1e-6 the sweep's
* operating point (pseudo-transient) failed with "timestep too small" at tt and ss_hot, even after an
* operating point at the usual tolerances (notes/operating-point.md).  20 mV steps (31 points): a
* cubic fit needs few points; each point still falls back to a pseudo-transient, which settles at
* once with the master's loop pinned (above) (notes/model-dc-sweep.md)
op
dc vsw -0.3 0.3 0.02
wrdata m_dc_pair.dat i(vopa) - i(vona)
wrdata m_dc_half.dat i(voha) - i(vonh)
wrdata m_dc_in.dat i(vopi) - i(voni)
* noise: each node's short-circuit current (A/sqrt(Hz) as V), and 4kT R of 1 kOhm
* (each noise run makes two plots, the spectrum first: noise1, noise3, ...)
delete all
noise v(n1) vsw dec 20 10k 20meg
wrdata m_noise1.dat noise1.onoise_spectrum
noise v(n2) vsw dec 20 10k 20meg
wrdata m_noise2.dat noise3.onoise_spectrum
noise v(n3) vsw dec 20 10k 20meg
wrdata m_noise3.dat noise5.onoise_spectrum
noise v(n4) vsw dec 20 10k 20meg
wrdata m_noise4.dat noise7.onoise_spectrum
noise v(n5) vsw dec 20 10k 20meg
wrdata m_noise5.dat noise9.onoise_spectrum
noise v(kt) ikt dec 20 10k 20meg
wrdata m_noise_1k.dat noise11.onoise_spectrum
echo "vtune_v = $vth"
.endc
.end

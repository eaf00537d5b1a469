model: the held circuit's |H| and the block parameters of the state-space model, at the held vtune
* Two circuits in one deck, each with its own bias block (they share the supply only):
*  (1) the whole circuit in the specification's fixture, held as every held bench is (benches/hold.inc:
*      the lock transient from enable with the real loop, vtune read over its last 2 us, then held
*      and the clock stopped): |H| = |v(outp,outn)| / vid is the transistors' reference;
*  (2) the blocks at the held vtune and coarse code (vtl and the finger lines vf0..2 are set from
*      hold.inc's figures before any analysis below), for the model (model/hlmodel.py):
*      - gm_pair, gm_half, gm_in with their outputs held at the node common mode: G(f) by AC, their
*        input capacitance (gm_pair, gm_half), and i(v_id) by a DC sweep for the cubic;
*      - integ1..5, each with its inputs held at the common mode and its output pair shorted by a 0 V
*        source vsK (AC 1): the node admittance Y_K = -2 i(vsK) per side (output conductance, and the
*        termination cell for nodes 1 and 5; capacitance: MIM, cmfb units, devices, wire estimate), and
*        by .noise of 2 i(vsK) the node's short-circuit noise current (its pairs, loads and cmfb);
*      - one MIM unit (C_unit at this corner) and a 1 kOhm resistor (4kT at this temperature).
*      The blocks' sources are static during the lock transient (vtl at a guess), so ngspice's bypass
*      leaves them out of most of its evaluations.
* Files (two columns each, wrdata) go to the run folder for model/bench.py.
.include $ROOT/benches/levels.inc
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
* ---------------------------------------------------------------- (1) the whole circuit, held
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/hold.inc

* ---------------------------------------------------------------- (2) the blocks
* vtl and the finger lines: the held vtune and code, set in the control block below
vtl vtl 0 1.25
vfs0 vf0 0 0
vfs1 vf1 0 0
vfs2 vf2 0 1.25
* ---------------------------------------------------------------- (3) blocks
iref3 0 ir3 10u
xb3 vdd 0 ir3 vbn3 vbnc3 vbpc3 vcm3 vrp3 vrn3 vpre3 vwl3 vwh3 ibo3 ibw3 bias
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
* gm_pair: 0 V sources measure the input currents (ipa/ina) and the held outputs' currents (opa/ona)
vipa cp pai 0
vina cn pani 0
vopa pao cmx 0
vona paon cmx 0
xpa 0 pai pani pao paon vtl vf0 vf1 vf2 vbn3 vbnc3 gm_pair
* gm_half
viha cp hai 0
vinh cn hani 0
voha hao cmx 0
vonh haon cmx 0
xha 0 hai hani hao haon vtl vf0 vf1 vf2 vbn3 vbnc3 gm_half
* gm_in, inputs at the mixer's 0.9 V
vopi gio cmx 0
voni gion cmx 0
xgi 0 ip in gio gion vtl vf0 vf1 vf2 vbn3 vbnc3 gm_in
* the five nodes, inputs at their common modes, outputs shorted differentially (CM left to the cmfb)
xi1 vdd 0 ci ci cmx cmx o1p o1n vtl vf0 vf1 vf2 vbn3 vbnc3 vbpc3 vcm3 integ1
vs1 o1p o1n dc 0 ac 1
xi2 vdd 0 cmx cmx cmx cmx o2p o2n vtl vf0 vf1 vf2 vbn3 vbnc3 vbpc3 vcm3 integ2
vs2 o2p o2n dc 0 ac 1
xi3 vdd 0 cmx cmx cmx cmx o3p o3n vtl vf0 vf1 vf2 vbn3 vbnc3 vbpc3 vcm3 integ3
vs3 o3p o3n dc 0 ac 1
xi4 vdd 0 cmx cmx cmx cmx o4p o4n vtl vf0 vf1 vf2 vbn3 vbnc3 vbpc3 vcm3 integ4
vs4 o4p o4n dc 0 ac 1
xi5 vdd 0 cmx cmx o5p o5n vtl vf0 vf1 vf2 vbn3 vbnc3 vbpc3 vcm3 integ5
vs5 o5p o5n dc 0 ac 1
* the nodes' differential short-circuit currents i_p - i_n = 2 i(vsK), as voltages for .noise
bn1 n1 0 v = 2 * i(vs1)
bn2 n2 0 v = 2 * i(vs2)
bn3 n3 0 v = 2 * i(vs3)
bn4 n4 0 v = 2 * i(vs4)
bn5 n5 0 v = 2 * i(vs5)
* one MIM unit, and 4kT from a 1 kOhm resistor
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ikt 0 kt dc 0 ac 1
rkt kt 0 1k


.control
set num_threads=1
* the blocks at the held vtune and code (hold.inc's variables; the top bit's finger is on at 0)
alter vtl dc = $vth
let vf0v = $c0 * $vth
let vf1v = $c1 * $vth
let vf2v = (1 - $c2) * $vth
alter vfs0 dc = vf0v
alter vfs1 dc = vf1v
alter vfs2 dc = vf2v
save v(outp) v(outn) i(vopa) i(vona) i(vipa) i(vina) i(voha) i(vonh) i(viha) i(vinh) i(vopi) i(voni)
+ i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vcu) v(vtl)
ac dec 50 10k 20meg
wrdata m_ladder.dat mag(v(outp,outn))
let gp = i(vopa) - i(vona)
let gh = i(voha) - i(vonh)
let gi = i(vopi) - i(voni)
wrdata m_gpair_re.dat real(gp)
wrdata m_gpair_im.dat imag(gp)
wrdata m_ghalf_re.dat real(gh)
wrdata m_ghalf_im.dat imag(gh)
wrdata m_gin_re.dat real(gi)
wrdata m_gin_im.dat imag(gi)
let cinp = i(vipa) - i(vina)
let cinh = i(viha) - i(vinh)
wrdata m_yinpair_im.dat imag(cinp)
wrdata m_yinhalf_im.dat imag(cinh)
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
* operating point at the usual tolerances (notes/operating-point.md)
op
dc vsw -0.3 0.3 0.005
wrdata m_dc_pair.dat i(vopa) - i(vona)
wrdata m_dc_half.dat i(voha) - i(vonh)
wrdata m_dc_in.dat i(vopi) - i(voni)
* noise: each node's short-circuit current (A/sqrt(Hz) as V), and 4kT R of 1 kOhm
* (each noise run makes two plots, the spectrum first: noise1, noise3, ...)
delete all
noise v(n1) vsw dec 20 10k 20meg
setplot previous
wrdata m_noise1.dat onoise_spectrum
noise v(n2) vsw dec 20 10k 20meg
setplot previous
wrdata m_noise2.dat onoise_spectrum
noise v(n3) vsw dec 20 10k 20meg
setplot previous
wrdata m_noise3.dat onoise_spectrum
noise v(n4) vsw dec 20 10k 20meg
setplot previous
wrdata m_noise4.dat onoise_spectrum
noise v(n5) vsw dec 20 10k 20meg
setplot previous
wrdata m_noise5.dat onoise_spectrum
noise v(kt) ikt dec 20 10k 20meg
setplot previous
wrdata m_noise_1k.dat onoise_spectrum
.endc
.end

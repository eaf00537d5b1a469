integ: every node's DC gain and phase at 2 MHz, node 2's unity-gain frequency and parasitic capacitance
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/integ3.spice
.include $ROOT/cells/integ4.spice
.include $ROOT/cells/integ5.spice
vdd vdd 0 {vdd}
iref 0 iref 10u
xb vdd 0 iref vbn vbp vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc ib_fb bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
vf ib_fb 0 0.8
* vtune at vpreset, where the code search leaves it, and the middle code 8 (vtc3 = vtune)
evt vtune 0 vpreset 0 1
ev vtc3 0 vtune 0 1
vid id 0 dc 0 ac 1
* inputs around vcm (a buffered copy: the bias's vcm feeds gates only)
ecm cmb 0 vcm 0 1
ep ip cmb id 0 0.5
en in cmb id 0 -0.5
* every node driven from its first ladder input (node 1 from node 2's, through its gm_pair and
* gm_half), the others at the common mode; gm_in's inputs at the mixer's 0.9 V
vmx mx 0 0.9
xn1 vdd 0 mx mx in ip o1p o1n vtune 0 0 0 vtc3 vbn vbp vbpc vcm integ1
xn2 vdd 0 ip in cmb cmb o2p o2n vtune 0 0 0 vtc3 vbn vbp vbpc vcm integ2
xn3 vdd 0 ip in cmb cmb o3p o3n vtune 0 0 0 vtc3 vbn vbp vbpc vcm integ3
xn4 vdd 0 ip in cmb cmb o4p o4n vtune 0 0 0 vtc3 vbn vbp vbpc vcm integ4
xn5 vdd 0 ip in o5p o5n vtune 0 0 0 vtc3 vbn vbp vbpc vcm integ5
* node 5's load: the bench's 10 kOhm differential and 2 pF a side
rl5 o5p o5n 10k
cl5p o5p 0 2p
cl5n o5n 0 2p
* one MIM unit on its own: the unit at this corner
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the same half cell into short circuits at the common mode: its G
esp sp cmb 0 0 0
esn sn cmb 0 0 0
vsp sp sq 0
vsn sn sr 0
xg 0 ip in sq sr vtune 0 0 0 vtc3 vbn gm_half
.control
set num_threads=1
* operating point by a pseudo-transient: gmin stepping reported success on garbage here (vcm at
* 1.7 V)
optran 0 0 0 50n 20u 0
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let vbot_v = v(xb.vbot)
let vtop_v = v(xb.vtop)
echo "vbot_v = $&vbot_v"
echo "vtop_v = $&vtop_v"
* node 2's devices at the operating point, per half cell (its gm_pair cells are two half cells, its
* load instance holds n = 4 units):
* the budget's inputs (model/budget.py): gm and the saturation margin vds - vdsat of the pair, the
* sink, the load's fixed and controlled devices and its cascode (pfets read vds, vdsat positive)
let gm_pair_us = @m.xn2.xga.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6 / 2
let gm_sink_us = @m.xn2.xga.xs1.msky130_fd_pr__nfet_01v8[gm] * 1e6 / 2
let gm_load_us = @m.xn2.xl.xp1.msky130_fd_pr__pfet_01v8[gm] * 1e6 / 4
let gm_ctl_us = @m.xn2.xl.xq1.msky130_fd_pr__pfet_01v8[gm] * 1e6 / 4
let gm_casc_us = @m.xn2.xl.xc1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6 / 4
let mg_pair_mv = (@m.xn2.xga.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xn2.xga.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let mg_sink_mv = (@m.xn2.xga.xs1.msky130_fd_pr__nfet_01v8[vds] - @m.xn2.xga.xs1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let mg_load_mv = (@m.xn2.xl.xp1.msky130_fd_pr__pfet_01v8[vds] - @m.xn2.xl.xp1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let mg_ctl_mv = (@m.xn2.xl.xq1.msky130_fd_pr__pfet_01v8[vds] - @m.xn2.xl.xq1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let mg_casc_mv = (@m.xn2.xl.xc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xn2.xl.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
let i_side_ua = @m.xn2.xga.xs1.msky130_fd_pr__nfet_01v8[id] * 1e6 / 2
foreach q gm_pair_us gm_sink_us gm_load_us gm_ctl_us gm_casc_us mg_pair_mv mg_sink_mv mg_load_mv mg_ctl_mv mg_casc_mv i_side_ua
  let qq = $q
  echo "$q = $&qq"
end
ac dec 50 100 100meg
let g = mag(i(vsp) - i(vsn))
meas ac g0 find g at=1k
let icu = imag(i(vcu))
meas ac iu find icu at=1meg
let cunit = abs(iu) / (2 * 3.14159265 * 1e6)
* each node: the DC gain (100 Hz) and the phase at 2 MHz against a one-pole node with the same
* gain at 100 Hz and at 2 MHz (nodes 2 to 4 integrate: that is -90 deg plus the lead of a finite
* A0; nodes 1 and 5 are terminated): the excess phase of the node's cells and parasitics (R30)
let w2 = 2 * 3.14159265 * 2e6
let phmax = 0
let a0min = 1000
foreach k 1 2 3 4 5
  let hk = v(o{$k}p) - v(o{$k}n)
  let hdb = db(hk)
  let hm = mag(hk)
  let hp = ph(hk)
  meas ac a0_$k find hdb at=100
  meas ac m2_$k find hm at=2meg
  meas ac p2_$k find hp at=2meg
  let a0lin = 10 ^ (a0_$k / 20)
  let wp = w2 * m2_$k / sqrt(a0lin ^ 2 - m2_$k ^ 2)
  let ideal = -atan(w2 / wp) * 180 / 3.14159265
  let pdeg = p2_$k * 180 / 3.14159265
  let ph = pdeg - ideal
  let ph = ph - 360 * floor((ph + 180) / 360)
  echo "phase_2m_deg_$k = $&ph"
  if abs(ph) > abs(phmax)
    let phmax = ph
  end
end
* A0 of the integrating nodes 2 to 4 (nodes 1 and 5 are terminated by design)
let a0_db = min(a0_2, min(a0_3, a0_4))
let h2db = db(v(o2p) - v(o2n))
meas ac fu when h2db=0
* C_eff of node 2 = 2 G / (2 pi f_u): it is driven by a gm_pair, two of the half cell measured in
* the same run
let ceff = 2 * g0 / (2 * 3.14159265 * fu)
* MIM a side: 2 x 59 floating units and 10 grounded (integ2), and the cmfb's eleven units (one across its sense
* resistor, ten to its compensation node, a virtual ground for the differential signal)
let cmim = (2 * 59 + 10 + 11) * cunit
* parasitic = C_eff - the MIM a side: device and wire capacitance, which does not follow the MIM's
* corner (R4)
let cpar_pct = (ceff - cmim) / cmim * 100
let fu_mhz = fu / 1e6
let g_us = g0 * 1e6
echo "g_us = $&g_us"
echo "a0_db_2 = $&a0_2"
echo "a0_db_3 = $&a0_3"
echo "a0_db_4 = $&a0_4"
echo "a0_db = $&a0_db"
echo "phase_2m_deg = $&phmax"
echo "fu_mhz = $&fu_mhz"
echo "cpar_pct = $&cpar_pct"
.endc
.end

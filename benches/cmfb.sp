cmfb: output common mode against vcm, and the common-mode loop's phase margin and crossover, on a node of 2 and of 12 half cells
vdd vdd 0 {vdd}
* vtune at vpreset (node 2's bias block), middle code 8 (vtc3 = vtune)
evt vtune 0 vpr2 0 1
ev vtc3 0 vtune 0 1
* each node has a bias block of its own, so the two loops share nothing and are probed at once
ir2 0 ir2 10u
xb2 vdd 0 ir2 vbn2 vbp2 vbpc2 vcm2 vpr2 vprl2 vwl2 vwh2 ibo2 ibw2 ibf2 bias
vbo2 ibo2 0 0.8
vbw2 ibw2 0 0.8
vbf2 ibf2 0 0.8
ir12 0 ir12 10u
xb12 vdd 0 ir12 vbn12 vbp12 vbpc12 vcm12 vpr12 vprl12 vwl12 vwh12 ibo12 ibw12 ibf12 bias
vbo12 ibo12 0 0.8
vbw12 ibw12 0 0.8
vbf12 ibf12 0 0.8
* inputs at a buffered copy of vcm: the string's tap feeds gates only
ec2 ci2 0 vcm2 0 1
ec12 ci12 0 vcm12 0 1
* a node of two half cells (the smallest load count): gm_load n=2, cmfb, 14 floating MIM units,
* 30 fF a side; its second half cell takes the node's own outputs (as a termination does), which holds the
* differential operating point that node 3 holds in the ladder
xa2 0 ci2 ci2 op2 on2 vtune 0 0 0 vtc3 vbn2 gm_half
xt2 0 on2 op2 op2 on2 vtune 0 0 0 vtc3 vbn2 gm_half
xl2 vdd 0 op2 on2 b2 vbpc2 gm_load n=2
xcm2 vdd 0 op2 on2 vcm2 a2 vbn2 cmfb
xc2 op2 on2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=14 mult=14
cw2p op2 0 30f
cw2n on2 0 30f
* node of 12 half cells (node 5's load count): gm_pair n=5 and a half cell from vcm, a half cell
* terminating the node, gm_load n=12, cmfb, 60 floating units, 80 fF a side
xa12 0 ci12 ci12 op12 on12 vtune 0 0 0 vtc3 vbn12 gm_pair n=5
xh12 0 ci12 ci12 op12 on12 vtune 0 0 0 vtc3 vbn12 gm_half
xt12 0 on12 op12 op12 on12 vtune 0 0 0 vtc3 vbn12 gm_half
xl12 vdd 0 op12 on12 b12 vbpc12 gm_load n=12
xcm12 vdd 0 op12 on12 vcm12 a12 vbn12 cmfb
xc12 op12 on12 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=60 mult=60
cw12p op12 0 80f
cw12n on12 0 80f
* the probe at vcmfb, between the cmfb's output (a) and the loads' gates (b): a series source for
* the voltage injection and a shunt source for the current injection, both 0 at DC (Middlebrook's
* double injection; the operating point is the closed loop's). The cmfb's Miller units close a
* second loop around the loads that this probe does not break (notes/cmfb-compensation.md)
vi2 b2 a2 dc 0 ac 0
ii2 0 b2 dc 0 ac 0
vi12 b12 a12 dc 0 ac 0
ii12 0 b12 dc 0 ac 0
.control
set num_threads=1
* every device evaluated: with bypass the operating point at ff_cold found the bias block at
* vcm = 1.83 V
option bypass=0
op
* output common mode against the node's vcm; the node further from it, with its sign
let o2 = ((v(op2) + v(on2)) / 2 - v(vcm2)) * 1000
let o12 = ((v(op12) + v(on12)) / 2 - v(vcm12)) * 1000
let cm_offset_mv = o2
if abs(o12) > abs(o2)
  let cm_offset_mv = o12
end
echo "cm_offset_mv = $&cm_offset_mv"
* voltage injection: Tv = -v(a) / v(b)
alter vi2 acmag = 1
alter vi12 acmag = 1
ac dec 10 1k 1g
let tv2 = -v(a2) / v(b2)
let tv12 = -v(a12) / v(b12)
* current injection into b: Ti = i(a side) / i(b side)
alter vi2 acmag = 0
alter vi12 acmag = 0
alter ii2 acmag = 1
alter ii12 acmag = 1
ac dec 10 1k 1g
let ti2 = i(vi2) / (1 - i(vi2))
let ti12 = i(vi12) / (1 - i(vi12))
* T = (Tv Ti - 1) / (Tv + Ti + 2)
let t2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let t12 = (ac1.tv12 * ti12 - 1) / (ac1.tv12 + ti12 + 2)
let m2 = db(t2)
let m12 = db(t12)
let p2 = 180 / pi * cph(t2)
let p12 = 180 / pi * cph(t12)
* crossover: the last fall through 0 dB; margin: the phase there, wrapped to one turn, plus 180
meas ac fu2 when m2=0 fall=last
meas ac fu12 when m12=0 fall=last
meas ac ph2 find p2 at=fu2
meas ac ph12 find p12 at=fu12
let pm2 = 180 + ph2 - 360 * floor((ph2 + 180) / 360)
let pm12 = 180 + ph12 - 360 * floor((ph12 + 180) / 360)
let cm_pm_deg = pm2
let cm_ugf_mhz = fu2 / 1e6
if pm12 < pm2
  let cm_pm_deg = pm12
  let cm_ugf_mhz = fu12 / 1e6
end
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end

gm_pair: G, its tuning slope, HD3, G against input common mode, and G over the coarse codes
vdd vdd 0 {vdd}
* bias from the bias block
iref 0 iref 10u
xb vdd 0 iref vbn vbnc vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
* vtune 1.3 V, middle code 8 (vtc3 = vtune)
vt vtune 0 1.3
ev vtc3 0 vtune 0 1
* differential input v_id on vcm, the common mode of every ladder node (a buffered copy: the string
* tap feeds gates only; vcmx steps it); 0.95 V at every corner put the cells 90 mV above the
* nodes' 0.859 V at 1.62 V (G +24 % at ss_cold: notes/master-reference-cm.md)
ecm cmb 0 vcm 0 1
vcmx cmx cmb 0
vid id 0 0
ep ip cmx id 0 0.5
en in cmx id 0 -0.5
* outputs held at vcm
vop op cmb 0
von on cmb 0
xg 0 ip in op on vtune 0 0 0 vtc3 vbn vbnc gm_pair
* a second cell on the same inputs for the code search: vtune at this corner's vpreset, finger
* lines at vpreset or 0 as the code says (set from the operating point below)
vt2 vt2 0 1.3
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vop2 op2 cmb 0
von2 on2 cmb 0
xgc 0 ip in op2 on2 vt2 c0 c1 c2 c3 vbn vbnc gm_pair
* C_sc on its own (the same 30 units as sc_res)
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30
.control
set num_threads=1
* G = (i(outp) - i(outn)) / v(inp, inn); half circuit: i_side = G v_id / 2
dc vid -0.3 0.3 0.005
let iod = i(vop) - i(von)
let gs = deriv(iod)
meas dc g0 find gs at=0
* HD3 at 0.275 V peak, the largest differential swing of any node at 0.5 Vppd out; cubic fit on
* +-0.275 V: i = g1 v + g3 v^3, HD3 = g3 A^2 / 4 / g1
meas dc ia find iod at=0.275
meas dc ib find iod at=0.1375
let g3 = (ia - 2 * ib) / (0.275^3 - 2 * 0.1375^3)
let g1 = (ia - g3 * 0.275^3) / 0.275
let hd3_db = 20 * log10(abs(g3 * 0.275^2 / 4 / g1))
let g_us = g0 * 1e6
set g0 = $&g0
set g_us = $&g_us
set hd3_db = $&hd3_db
* tuning slope: vtune + 10 mV
alter vt dc = 1.31
dc vid -0.01 0.01 0.005
let gs2 = deriv(i(vop) - i(von))
meas dc g1v find gs2 at=0
let dg_dvtune_pct_per_10mv = (g1v / $g0 - 1) * 100
set dgt = $&dg_dvtune_pct_per_10mv
* input common mode + 10 mV
alter vt dc = 1.3
alter vcmx dc = 0.01
dc vid -0.01 0.01 0.005
let gs3 = deriv(i(vop) - i(von))
meas dc gcm find gs3 at=0
let dg_dvcm_pct_per_mv = (gcm / $g0 - 1) * 100 / 10
echo "g_us = $g_us"
echo "hd3_db = $hd3_db"
echo "dg_dvtune_pct_per_10mv = $dgt"
echo "dg_dvcm_pct_per_mv = $&dg_dvcm_pct_per_mv"
* f_clk C_sc, with C_sc measured here
alter vcmx dc = 0
ac lin 1 1meg 1meg
let fcsc = abs(imag(i(vcs))) * 16e6 / (2 * 3.14159265 * 1e6)
set fcsc = $&fcsc
* G at this corner's vpreset, codes 0 to 15 (finger k on: bit k of the code)
op
let vp = v(vpreset)
set vp = $&vp
alter vt2 dc = $vp
set gl = ( )
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x = ($c - 2 * floor($c / 2)) * $vp
  alter vc0 dc = $&x
  let x = (floor($c / 2) - 2 * floor($c / 4)) * $vp
  alter vc1 dc = $&x
  let x = (floor($c / 4) - 2 * floor($c / 8)) * $vp
  alter vc2 dc = $&x
  let x = floor($c / 8) * $vp
  alter vc3 dc = $&x
  dc vid -0.005 0.005 0.005
  let iod2 = i(vop2) - i(von2)
  let gg = (iod2[2] - iod2[0]) / 0.01
  set gl = ( $gl $&gg )
end
let gc = vector(16)
let k = 0
foreach g $gl
  let gc[k] = $g
  let k = k + 1
end
let fcsc_us = $fcsc * 1e6
let g_code0_us = gc[0] * 1e6
let g_code15_us = gc[15] * 1e6
let step_max = vecmax(gc[1,15] / gc[0,14])
* the code whose G is nearest f_clk C_sc
let dg = abs(gc - $fcsc)
let code_bal = 0
let k = 0
while k < 16
  if dg[k] = vecmin(dg)
    let code_bal = k
  end
  let k = k + 1
end
echo "fcsc_us = $&fcsc_us"
echo "g_code0_us = $&g_code0_us"
echo "g_code15_us = $&g_code15_us"
echo "step_max = $&step_max"
echo "code_bal = $&code_bal"
.endc
.end

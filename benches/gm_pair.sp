gm_pair: G, its tuning slope, HD3, the triode's overdrive, G against input common mode, and G over the coarse codes
vdd vdd 0 {vdd}
* bias from the bias block
iref 0 iref 10u
xb vdd 0 iref vbn vbp vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc ib_fb bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
vf ib_fb 0 0.8
* vtune: found below where G = 2 f_clk C_sc (two half cells, as the loop sets them) at the code
* that the search picks at vpreset; finger k at vtune when bit k (vk_k = 1) is set
vt vtune 0 1.3
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 1
bf0 f0 0 v = v(vtune) * v(k0)
bf1 f1 0 v = v(vtune) * v(k1)
bf2 f2 0 v = v(vtune) * v(k2)
bf3 f3 0 v = v(vtune) * v(k3)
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
xg 0 ip in op on vtune f0 f1 f2 f3 vbn gm_pair
* a second cell on the same inputs for the code search: vtune at this corner's vpreset, finger
* lines at vpreset or 0 as the code says (set from the operating point below)
vt2 vt2 0 1.3
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vop2 op2 cmb 0
von2 on2 cmb 0
xgc 0 ip in op2 on2 vt2 c0 c1 c2 c3 vbn gm_pair
* C_sc on its own (the same 30 units as sc_res)
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30
.control
set num_threads=1
* f_clk C_sc, with C_sc measured here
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
set fcsc_us = $&fcsc_us
let g_code0_us = gc[0] * 1e6
let g_code15_us = gc[15] * 1e6
let step_max = vecmax(gc[1,15] / gc[0,14])
set g_code0_us = $&g_code0_us
set g_code15_us = $&g_code15_us
set step_max = $&step_max
* the code whose G is nearest 2 f_clk C_sc (gm_pair is two half cells)
let dg = abs(gc - 2 * $fcsc)
let code_bal = 0
let k = 0
while k < 16
  if dg[k] = vecmin(dg)
    let code_bal = k
  end
  let k = k + 1
end
set code_bal = $&code_bal
* that code on the measured cell
let x = $code_bal - 2 * floor($code_bal / 2)
alter vk0 dc = $&x
let x = floor($code_bal / 2) - 2 * floor($code_bal / 4)
alter vk1 dc = $&x
let x = floor($code_bal / 4) - 2 * floor($code_bal / 8)
alter vk2 dc = $&x
let x = floor($code_bal / 8)
alter vk3 dc = $&x
* vtune where G = 2 f_clk C_sc: eight secant steps from 1.3 and 1.5 V (a fixed count); variables,
* since vectors do not survive the next analysis's plot
set va = 1.3
set vb = 1.5
alter vt dc = $va
dc vid -0.005 0.005 0.005
let t = (i(vop)[2] - i(vop)[0] - i(von)[2] + i(von)[0]) / 0.01 - 2 * $fcsc
set ga = $&t
foreach it 1 2 3 4 5 6 7 8
  alter vt dc = $vb
  dc vid -0.005 0.005 0.005
  let t = (i(vop)[2] - i(vop)[0] - i(von)[2] + i(von)[0]) / 0.01 - 2 * $fcsc
  set gb = $&t
  let vn = ($vb) - ($gb) * (($vb) - ($va)) / (($gb) - ($ga) + 1e-12)
  let vn = max(0.8, min(vn, 1.8))
  set va = $vb
  set ga = $gb
  set vb = $&vn
end
set vtb = $vb
alter vt dc = $vtb
let vtune_v = $vtb
echo "vtune_v = $&vtune_v"
* the triode's overdrive at the DR swing: Vgs - Vth of the fine finger at the peak where its
* source is highest (one side of the pair's sources moves up by about half the input peak)
op
let vov0 = @m.xg.xtf.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xg.xtf.msky130_fd_pr__nfet_01v8_lvt[vth]
set vov0 = $&vov0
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
* the overdrive at +0.275 V: the fine finger's source side (sp or sn, the higher) rises by the
* source's move; read from the same sweep
let vsp = v(xg.sp)
let vsn = v(xg.sn)
meas dc sp_pk find vsp at=0.275
meas dc sp_0 find vsp at=0
meas dc sn_pk find vsn at=-0.275
let dvs = max(sp_pk - sp_0, sn_pk - sp_0)
let triode_vov_v = $vov0 - dvs
echo "triode_vov_v = $&triode_vov_v"
* tuning slope: vtune + 10 mV
let vt1 = $vtb + 0.01
alter vt dc = $&vt1
dc vid -0.01 0.01 0.005
let gs2 = deriv(i(vop) - i(von))
meas dc g1v find gs2 at=0
let dg_dvtune_pct_per_10mv = (g1v / $g0 - 1) * 100
set dgt = $&dg_dvtune_pct_per_10mv
* input common mode + 10 mV
alter vt dc = $vtb
alter vcmx dc = 0.01
dc vid -0.01 0.01 0.005
let gs3 = deriv(i(vop) - i(von))
meas dc gcm find gs3 at=0
let dg_dvcm_pct_per_mv = (gcm / $g0 - 1) * 100 / 10
echo "g_us = $g_us"
echo "hd3_db = $hd3_db"
echo "dg_dvtune_pct_per_10mv = $dgt"
echo "dg_dvcm_pct_per_mv = $&dg_dvcm_pct_per_mv"
alter vcmx dc = 0
echo "fcsc_us = $fcsc_us"
echo "g_code0_us = $g_code0_us"
echo "g_code15_us = $g_code15_us"
echo "step_max = $step_max"
echo "code_bal = $code_bal"
.endc
.end

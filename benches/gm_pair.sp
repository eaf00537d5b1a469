gm_pair: G, its tuning slope, HD3, and G against input common mode
vdd vdd 0 {vdd}
* bias from the bias block
iref 0 iref 10u
xb vdd 0 iref vbn vbnc vbpc vcm vrefp vrefn vpreset vwl vwh ib_ota ib_wc bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
* vtune 1.3 V, middle code (vtc2 = vtune)
vt vtune 0 1.3
ev vtc2 0 vtune 0 1
* differential input v_id on 0.95 V
vcmx cmx 0 0.95
vid id 0 0
ep ip cmx id 0 0.5
en in cmx id 0 -0.5
* outputs held at 0.95 V
vop op 0 0.95
von on 0 0.95
xg 0 ip in op on vtune 0 0 vtc2 vbn vbnc gm_pair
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
alter vcmx dc = 0.96
dc vid -0.01 0.01 0.005
let gs3 = deriv(i(vop) - i(von))
meas dc gcm find gs3 at=0
let dg_dvcm_pct_per_mv = (gcm / $g0 - 1) * 100 / 10
echo "g_us = $g_us"
echo "hd3_db = $hd3_db"
echo "dg_dvtune_pct_per_10mv = $dgt"
echo "dg_dvcm_pct_per_mv = $&dg_dvcm_pct_per_mv"
.endc
.end

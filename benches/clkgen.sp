clkgen: non-overlap gaps, and where the chopper edges fall inside ph2
vdd vdd 0 {vdd}
* clk 16 MHz, 1 ns edges
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
* chop rises and falls once, each 0.6 ns after a clk rising edge, as tune_ctrl changes it
vchop chop 0 pulse(0 {vdd} 948.6n 0.2n 0.2n 124.8n 2u)
xg vdd 0 clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb clkgen
* 250 fF on every output: the master's switch gates
cl1 ph1 0 250f
cl2 ph1b 0 250f
cl3 ph2 0 250f
cl4 ph2b 0 250f
cl5 c1 0 250f
cl6 c1b 0 250f
cl7 c2 0 250f
cl8 c2b 0 250f
* 20 fF on the master's sample-and-hold and reservoir lines (two small switches each)
cl9 phs 0 20f
cl10 phsb 0 20f
cl11 fd 0 20f
cl12 fdb 0 20f
.control
set num_threads=1
save vdd ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb
* step 25 ps: a 20 ps step stalls ngspice at a pulse corner
tran 25p 1.2u
* mx, mn: larger and smaller of two; up(x, t0): first time after t0 at which x crosses zero
* upwards, interpolated
define hd(x) x[0,length(x)-2]
define tl(x) x[1,length(x)-1]
define mk(x, t0) (hd(x) lt 0)*(tl(x) ge 0)*(hd(time) gt t0)
define mx(a, b) (a+b+abs(a-b))/2
define mn(a, b) (a+b-abs(a-b))/2
define up(x, t0) vecmin(hd(time) + mk(x,t0)*(-hd(x))/(mk(x,t0)*(tl(x)-hd(x)) + 1 - mk(x,t0))*(tl(time)-hd(time)) + 1 - mk(x,t0))
* a gap: from the closing phase's switches off (ph below 10 % of vdd, phb above 90 %) to the
* opening phase's first switch conducting (ph above 10 % or phb below 90 %), conservative
* against 50 % crossings
let vd = v(vdd)
let lo = 0.1*vd
let hi = 0.9*vd
let mid = 0.5*vd
* ph2 -> ph1 at the clk rise near 760 ns; ph1 -> ph2 at the clk fall near 792 ns
let ta = 745n
let off2 = mx(up(lo-v(ph2), ta), up(v(ph2b)-hi, ta))
let on1 = mn(up(v(ph1)-lo, ta), up(hi-v(ph1b), ta))
let tb = 776n
let off1 = mx(up(lo-v(ph1), tb), up(v(ph1b)-hi, tb))
let on2 = mn(up(v(ph2)-lo, tb), up(hi-v(ph2b), tb))
let gap_ph21_ns = (on1-off2)*1e9
let gap_ph12_ns = (on2-off1)*1e9
* c2 -> c1 after chop rises at 948.6 ns; c1 -> c2 after chop falls at 1073.6 ns
let tc = 950n
let offc2 = mx(up(lo-v(c2), tc), up(v(c2b)-hi, tc))
let onc1 = mn(up(v(c1)-lo, tc), up(hi-v(c1b), tc))
let td = 1075n
let offc1 = mx(up(lo-v(c1), td), up(v(c1b)-hi, td))
let onc2 = mn(up(v(c2)-lo, td), up(hi-v(c2b), td))
let gap_c21_ns = (onc1-offc2)*1e9
let gap_c12_ns = (onc2-offc1)*1e9
* chopper edges against the ph2 window that holds them; an edge is the mean of its 50 % crossings
let er = (up(mid-v(c2), tc) + up(v(c1)-mid, tc))/2
let r2r = up(v(ph2)-mid, er-35n)
let r2f = up(mid-v(ph2), r2r)
let ef = (up(mid-v(c1), td) + up(v(c2)-mid, td))/2
let f2r = up(v(ph2)-mid, ef-35n)
let f2f = up(mid-v(ph2), f2r)
* chop_pos_*: where the edge falls inside ph2, 0 at ph2's rise and 1 at its fall (both 50 %)
let chop_pos_rise = (er-r2r)/(r2f-r2r)
let chop_pos_fall = (ef-f2r)/(f2f-f2r)
* chop_margin_ns: the edges' least distance to either ph2 edge
let chop_margin_ns = mn(mn(er-r2r, r2f-er), mn(ef-f2r, f2f-ef))*1e9
* the sample-and-hold window phs inside ph2 (near 760 ns): its length; phs_lead_ns, from phs's
* switches off to ph2's (ph2 below 10 % and ph2b above 90 %), at least 0 so the held references
* are taken before the plates leave them; fd_gap_ns, from phs off to fd's first switch on
let ps_on = up(v(phs)-mid, ta-30n)
let ps_off = mx(up(lo-v(phs), ps_on), up(v(phsb)-hi, ps_on))
let phs_ns = (up(mid-v(phs), ps_on) - ps_on)*1e9
let phs_lead_ns = (off2-ps_off)*1e9
let fd_on = mn(up(v(fd)-lo, ps_off), up(hi-v(fdb), ps_off))
let fd_gap_ns = (fd_on-ps_off)*1e9
* phs_to_chop_ns: from phs's rise to the chopper's rising edge in the same ph2 (positive: the edge
* falls inside phs, where the master's sample-and-hold restores the replica's gates)
let ps2 = up(v(phs)-mid, er-30n)
let phs_to_chop_ns = (er - ps2)*1e9
print gap_ph21_ns gap_ph12_ns gap_c21_ns gap_c12_ns chop_pos_rise chop_pos_fall chop_margin_ns phs_ns phs_lead_ns fd_gap_ns phs_to_chop_ns
.endc
.end

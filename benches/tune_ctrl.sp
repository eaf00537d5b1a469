tune_ctrl (d_cosim, Icarus): reset release, chopper frequency and code
.model tune_ctrl_dc d_cosim simulation="ivlng" sim_args=["$ROOT/build/tune_ctrl.vvp"] delay=0.3n
.include $ROOT/cells/tune_ctrl_cosim.spice
vdd vdd 0 {vdd}
* clk 16 MHz, 1 ns edges
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
* en rises at 1.003 us, between clock edges, and falls at 3.0 us
ven en 0 pwl(0 0 1.0025u 0 1.0035u {vdd} 3u {vdd} 3.001u 0)
vhi hi 0 0
vlo lo 0 0
xd vdd 0 clk en hi lo rst rstb chop vtc0 vtc1 vtc2 tune_ctrl_cosim
.control
set num_threads=1
save vdd clk en rst rstb chop vtc0 vtc1 vtc2
tran 0.1n 3.5u
* up(x, t0): first time after t0 at which x crosses zero upwards; ups(x, t1, t2): how many times
* it does between t1 and t2
define hd(x) x[0,length(x)-2]
define tl(x) x[1,length(x)-1]
define mk(x, t0) (hd(x) lt 0)*(tl(x) ge 0)*(hd(time) gt t0)
define up(x, t0) vecmin(hd(time) + mk(x,t0)*(-hd(x))/(mk(x,t0)*(tl(x)-hd(x)) + 1 - mk(x,t0))*(tl(time)-hd(time)) + 1 - mk(x,t0))
define ups(x, t1, t2) mean(mk(x,t1)*(hd(time) lt t2))*(length(x)-1)
let mid = 0.5*v(vdd)
let ten = up(v(en)-mid, 0)
let trel = up(mid-v(rst), ten)
* rst_release_edges: rising clk edges from en's rise to rst's fall (2: the synchroniser's two flops)
let rst_release_edges = ups(v(clk)-mid, ten, trel)
* rst_edge_ns: rst's fall after the last of them (the whole release rides one edge)
let tclk = up(v(clk)-mid, trel-62.5n)
let rst_edge_ns = (trel-tclk)*1e9
* rst_rstb_ns: rstb's rise against rst's fall
let rst_rstb_ns = (up(v(rstb)-mid, ten)-trel)*1e9
* rst_assert_ns: rst's rise after en falls (asynchronous)
let toff = up(mid-v(en), trel)
let rst_assert_ns = (up(v(rst)-mid, toff)-toff)*1e9
* chop_mhz from its rising edges; chop_start_edges: clk edges from the release to chop's first rise
let tc1 = up(v(chop)-mid, trel)
let tc2 = up(v(chop)-mid, tc1)
let chop_mhz = 1e-6/(tc2-tc1)
let chop_start_edges = ups(v(clk)-mid, trel, tc1)
* chop_held_v: chop's highest level while rst is held after en falls
let chop_held_v = vecmax(v(chop)*(time gt toff+5n))
* vtc_code: the code, from vtc2..vtc0 with the top bit inverted as sent
let vtc_code = (4*(v(vdd)[0]-v(vtc2)[length(time)-1]) + 2*v(vtc1)[length(time)-1] + v(vtc0)[length(time)-1])/v(vdd)[0]
print rst_release_edges rst_edge_ns rst_rstb_ns rst_assert_ns chop_mhz chop_start_edges chop_held_v vtc_code
.endc
.end

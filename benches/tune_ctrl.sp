tune_ctrl (d_cosim, Icarus): release, search length, fine-loop chopper and join, codes at cmp 1 and 0
.model tune_ctrl_dc d_cosim simulation="ivlng" sim_args=["$ROOT/build/tune_ctrl.vvp"] delay=0.3n
.include $ROOT/cells/tune_ctrl_cosim.spice
vdd vdd 0 {vdd}
* clk 16 MHz, 1 ns edges
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
* two searches: en rises at 0.503 us with cmp high (code 15), falls at 8.8 us, rises again at
* 9.203 us with cmp low (code 0); every en edge between clock edges
ven en 0 pwl(0 0 0.5025u 0 0.5035u {vdd} 8.8u {vdd} 8.801u 0 9.2025u 0 9.2035u {vdd})
vcmp cmp 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
vhi hi 0 0
vlo lo 0 0
xd vdd 0 clk en cmp hi lo run runb irel irelb ion ionb track trackb xfer xferb chop vtc0 vtc1 vtc2
+ vtc3 tune_ctrl_cosim
.control
set num_threads=1
save vdd clk en run irel ion track xfer chop vtc0 vtc1 vtc2 vtc3
tran 0.5n 16.1u
* up(x, t0): first time after t0 at which x crosses zero upwards; ups(x, t1, t2): how many times
* it does between t1 and t2; wmean(x, t1, t2): its mean between t1 and t2
define hd(x) x[0,length(x)-2]
define tl(x) x[1,length(x)-1]
define mk(x, t0) (hd(x) lt 0)*(tl(x) ge 0)*(hd(time) gt t0)
define up(x, t0) vecmin(hd(time) + mk(x,t0)*(-hd(x))/(mk(x,t0)*(tl(x)-hd(x)) + 1 - mk(x,t0))*(tl(time)-hd(time)) + 1 - mk(x,t0))
define ups(x, t1, t2) mean(mk(x,t1)*(hd(time) lt t2))*(length(x)-1)
define win(t1, t2) (time gt t1)*(time lt t2)
define wmean(x, t1, t2) mean(x*win(t1,t2))/mean(win(t1,t2))
* code from vtc3..vtc0, the top bit inverted as sent
define code(t1, t2) (8*(1 - wmean(v(vtc3),t1,t2)/v(vdd)[0]) + 4*wmean(v(vtc2),t1,t2)/v(vdd)[0] + 2*wmean(v(vtc1),t1,t2)/v(vdd)[0] + wmean(v(vtc0),t1,t2)/v(vdd)[0])
let mid = 0.5*v(vdd)
let ten = up(v(en)-mid, 0)
let trel = up(v(run)-mid, ten)
* rst_release_edges: rising clk edges from en's rise to run's rise (2: the synchroniser's two flops)
let rst_release_edges = ups(v(clk)-mid, ten, trel)
* search_clocks: rising clk edges from the release to track's rise (lead-in and four decisions)
let ttrack = up(v(track)-mid, trel)
let search_clocks = ups(v(clk)-mid, trel, ttrack)
* chop_mhz from its rising edges in the fine loop; xfer_fine_low: xfer's lowest level (over vdd) from 10 ns
* after track rises to 10 ns before en falls (the integrator stays joined to vtune through the fine loop)
let tc1 = up(v(chop)-mid, ttrack)
let tc2 = up(v(chop)-mid, tc1)
let chop_mhz = 1e-6/(tc2-tc1)
* the codes at the end of each search's fine loop, from levels averaged over 0.3 us, to the nearest
let toff = up(mid-v(en), ttrack)
let xfer_fine_low = vecmin(v(xfer)*win(ttrack+10n, toff-10n) + v(vdd)*(1 - win(ttrack+10n, toff-10n)))/v(vdd)[0]
let code_cmp1 = floor(code(toff-300n, toff-10n) + 0.5)
let ten2 = up(v(en)-mid, toff)
let trel2 = up(v(run)-mid, ten2)
let ttrack2 = up(v(track)-mid, trel2)
let code_cmp0 = floor(code(ttrack2+10n, ttrack2+300n) + 0.5)
* off_max_v: every output's highest level while en is low, from time zero and after en falls
let off_max_v = 0
foreach n run irel ion track xfer chop vtc0 vtc1 vtc2 vtc3
  let m = vecmax(v($n)*(win(-1, ten) + win(toff+1n, ten2)))
  if m > off_max_v
    let off_max_v = m
  end
end
print rst_release_edges search_clocks chop_mhz xfer_fine_low code_cmp1 code_cmp0 off_max_v
.endc
.end

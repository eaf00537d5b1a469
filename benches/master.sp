master: balance error with vtune forced, chopping on and off (R5, R6)
.include $ROOT/cells/master.spice
vdd vdd 0 {vdd}
iref 0 iref 10u
xb vdd 0 iref vbn vbnc vbpc vcm vrefp vrefn vpreset vwl vwh ib_ota ib_wc bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
* clkgen phases from a 16 MHz clk, chop at clk/4
vclk clk 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
vchop chop 0 pulse(0 {vdd} 130n 1n 1n 124n 250n)
xcg vdd 0 clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b clkgen
vrst rst 0 0
vrstb rstb 0 {vdd}
* vtune forced; finger line vtc2 = vtune: middle code
vt vtune 0 1.25
ev vtc2 0 vtune 0 1
xm vdd 0 vrefp vrefn vcm xp xn vtune 0 0 vtc2 vbn vbnc vbpc ph1 ph1b ph2 ph2b c1 c1b c2 c2b
+ rst rstb master
* a gm_pair on its own between the buffered references: G at the forced vtune (DC, vrefp - vrefn
* across it)
vgp gp 0 0.95
vgn gn 0 0.95
xg 0 vrefp vrefn gp gn vtune 0 0 vtc2 vbn vbnc gm_pair
* C_sc on its own (the same 30 units as sc_res)
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30
.control
set num_threads=1
save v(xp) v(xn) i(vgp) i(vgn) v(vrefp) v(vrefn) i(vcs)
* f_clk C_sc, with C_sc measured here
ac lin 1 1meg 1meg
let ics = imag(i(vcs))
let fcsc = abs(ics) * 16e6 / (2 * 3.14159265 * 1e6)
set fcsc = $&fcsc
* chopping on, then off: chop held low (c2 on throughout)
foreach mode 1 0
  if $mode = 0
    alter @vchop[pulse] = [ 0 0 130n 1n 1n 124n 250n ]
  end
  foreach vtv 1.15 1.25 1.35
    alter vt dc = $vtv
    * 6 us at each forced vtune; the mean of X+ - X- over the last 3 us is its error
    tran 1n 6u
    let xd = v(xp) - v(xn)
    meas tran dx avg xd from=3u to=6u
    let gch = (i(vgp) - i(vgn)) / (v(vrefp) - v(vrefn))
    meas tran gx avg gch from=3u to=6u
    set dx_$vtv = $&dx
    set g_$vtv = $&gx
  end
  * interpolate the balance (X+ - X- = 0) and G there, on the bracketing pair of points
  let d1 = $dx_1.15
  let d2 = $dx_1.25
  let d3 = $dx_1.35
  let g1 = $g_1.15
  let g2 = $g_1.25
  let g3 = $g_1.35
  let w = d1 / (d1 - d2)
  let vb = 1.15 + 0.1 * w
  let gb = g1 + (g2 - g1) * w
  if d2 * d3 < 0
    let w = d2 / (d2 - d3)
    let vb = 1.25 + 0.1 * w
    let gb = g2 + (g3 - g2) * w
  end
  * balance error: how far the loop's G lands from the intended G = f_clk C_sc
  let err = (abs(gb) / $fcsc - 1) * 100
  set vb_$mode = $&vb
  set err_$mode = $&err
end
let chop_effect_pct = $err_1 - $err_0
echo "vbal_v = $vb_1"
echo "balance_err_pct = $err_1"
echo "vbal_nochop_v = $vb_0"
echo "balance_err_nochop_pct = $err_0"
echo "chop_effect_pct = $&chop_effect_pct"
.endc
.end

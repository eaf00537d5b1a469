master: balance, tracking and chop errors with vtune forced, at the code the search picks
.include $ROOT/cells/master.spice
vdd vdd 0 {vdd}
iref 0 iref 10u
xb vdd 0 iref vbn vbp vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc ib_fb bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
* the finger buffer's bias output held at 0.8 V as the other two (notes/master-code-spread.md)
vf ib_fb 0 0.8
* clkgen phases from a 16 MHz clk; chop at clk/16, changing 0.6 ns after a clk rising edge, as
* tune_ctrl gives it (clkgen moves its edges into ph2)
vclk clk 0 pulse(0 {vdd} 5n 1n 1n 30.25n 62.5n)
vchop chop 0 pulse(0 {vdd} 505.6n 0.2n 0.2n 499.8n 1u)
xcg vdd 0 clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb clkgen
vrun run 0 {vdd}
vrunb runb 0 0
* vtune forced (a ramp to find the balance, then steps around it); finger lines at vtune or 0 as
* the code's bits bb0..bb3 say (set by the search below)
vt vtune 0 pwl(0 0.9 6u 0.9 20u 1.6)
vb0 bb0 0 0
vb1 bb1 0 0
vb2 bb2 0 0
vb3 bb3 0 1
bf0 vtc0 0 v = v(vtune) * v(bb0)
bf1 vtc1 0 v = v(vtune) * v(bb1)
bf2 vtc2 0 v = v(vtune) * v(bb2)
bf3 vtc3 0 v = v(vtune) * v(bb3)
xm vdd 0 vcm sp sn vtune vtc0 vtc1 vtc2 vtc3 vbn vbpc ph1 ph1b ph2 ph2b phs phsb fd fdb
+ c1 c1b c2 c2b run runb master
* the plate samples' load: the loop amplifier's input gates (about 1.4 pF each)
csp sp 0 1.4p
csn sn 0 1.4p
* ladder cells on their own at the same vtune and code, inputs around vcm, outputs held at vcm
* (buffered copies of vcm: the string tap feeds gates only): ga and gb take + and - the held
* reference difference (their difference over twice it: the chord, the G that the loop sets), gc and
* gd take +5 and -5 mV (the small-signal G, which the ladder runs on)
ecl cl 0 vcm 0 1
bha ha cl v = 0.5 * v(xm.hp, xm.hn)
bhb hb cl v = -0.5 * v(xm.hp, xm.hn)
vsc sc cl 2.5m
vsd sd cl -2.5m
eo ox 0 vcm 0 1
vao ox ao 0
vbo ox bo 0
vco ox co 0
vdo ox do 0
xga 0 ha hb ao oa vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
xgb 0 hb ha bo ob vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
xgc 0 sc sd co oc vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
xgd 0 sd sc do od vtune vtc0 vtc1 vtc2 vtc3 vbn gm_half
vao2 ox oa 0
vbo2 ox ob 0
vco2 ox oc 0
vdo2 ox od 0
* the code: two more cells at vpreset (as the search holds vtune), +5 and -5 mV, give G at each
* trial code; a bit stays when G is below f_clk C_sc, as the loop's comparator decides
bq0 vq0 0 v = v(vpreset) * v(bb0)
bq1 vq1 0 v = v(vpreset) * v(bb1)
bq2 vq2 0 v = v(vpreset) * v(bb2)
bq3 vq3 0 v = v(vpreset) * v(bb3)
vpo ox po 0
vqo ox qo 0
vpo2 ox op2 0
vqo2 ox oq2 0
xgp 0 sc sd po op2 vpreset vq0 vq1 vq2 vq3 vbn gm_half
xgq 0 sd sc qo oq2 vpreset vq0 vq1 vq2 vq3 vbn gm_half
* C_sc on its own (the same 30 units as sc_res)
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30
.csparam vddc={vdd}
.control
set num_threads=1
* operating points by a pseudo-transient: Newton and gmin stepping returned points with the bias
* block's vbn at 10 mV on this deck (notes/operating-point.md)
optran 0 0 0 50n 20u 0
save v(sp) v(sn) v(xm.hp) v(xm.hn) i(vcs) i(vao) i(vbo) i(vco) i(vdo) i(vao2) i(vbo2) i(vco2) i(vdo2) i(vpo) i(vqo) i(vpo2) i(vqo2) v(vpreset)
* f_clk C_sc, with C_sc measured here
ac lin 1 1meg 1meg
let ics = imag(i(vcs))
let fcsc = abs(ics) * 16e6 / (2 * 3.14159265 * 1e6)
set fcsc = $&fcsc
* the coarse search, MSB first, on the two cells at vpreset (a 20 ns run at each trial code)
set code = 0
foreach bit 3 2 1 0
  if $bit = 3
    alter vb3 dc = 1
  end
  if $bit = 2
    alter vb2 dc = 1
  end
  if $bit = 1
    alter vb1 dc = 1
  end
  if $bit = 0
    alter vb0 dc = 1
  end
  tran 1n 20n
  let gq = abs((i(vpo) - i(vpo2)) - (i(vqo) - i(vqo2))) / 10m
  let gqf = gq[length(gq) - 1]
  if gqf > $fcsc
    if $bit = 3
      alter vb3 dc = 0
    end
    if $bit = 2
      alter vb2 dc = 0
    end
    if $bit = 1
      alter vb1 dc = 0
    end
    if $bit = 0
      alter vb0 dc = 0
    end
  else
    let cn = $code + 2^$bit
    set code = $&cn
  end
end
* the ramp for the balance: around vpreset, where the search holds vtune, 0.3 V under it to 0.35 V
* over it (at most vdd - 0.12 V): a fixed 0.9 to 1.6 V missed the balance at ff_cold
let vpe = v(vpreset)[length(v(vpreset)) - 1]
let vlo = vpe - 0.3
let vhi = vpe + 0.35
if vhi > vddc - 0.12
  let vhi = vddc - 0.12
end
set vlo = $&vlo
set vhi = $&vhi
* chopping on, then off (chop held low: c2 on throughout)
foreach mode 1 0
  if $mode = 0
    alter @vchop[pulse] = [ 0 0 505.6n 0.2n 0.2n 499.8n 1u ]
  end
  * find the balance: vtune ramps vlo to vhi from 6 to 20 us (the references' and X's common-mode
  * loops settle in the first 6 us); the plate samples' mean over each chop period changes sign
  * near the balance
  alter @vt[pwl] = [ 0 $vlo 6u $vlo 20u $vhi ]
  tran 1n 20u
  let sd = v(sp) - v(sn)
  let vc = 0
  let kk = 7
  let dprev = 0
  while kk < 20
    let ta = kk * 1u
    let tb = ta + 1u
    meas tran dk avg sd from=$&ta to=$&tb
    let vk = $vlo + ($vhi - $vlo) * (kk - 5.5) / 14
    if kk > 7
      if vc = 0
        if dprev * dk < 0
          let vc = vprev + (vk - vprev) * dprev / (dprev - dk)
        end
      end
    end
    let dprev = dk
    let vprev = vk
    let kk = kk + 1
  end
  if vc = 0
    echo "master: no balance between $vlo and $vhi V"
    let vc = ($vlo + $vhi) / 2
  end
  * the ramp's plate samples lag it by about 0.8 us (40 mV), so the balance lies below vc: measure
  * at vc - 70 mV, vc - 35 mV and vc (until 10, 16 and 22 us), each over the last three whole chop
  * periods of its step: the plate samples' mean difference (the balance's sign and size), the
  * held reference difference (the amplitude at which the replica works), the cells' currents
  let v1 = vc - 0.07
  let v2 = vc - 0.035
  set v1 = $&v1
  set v2 = $&v2
  set v3 = $&vc
  alter @vt[pwl] = [ 0 $v1 10u $v1 10.01u $v2 16u $v2 16.01u $v3 ]
  tran 1n 22u
  let sd = v(sp) - v(sn)
  let hd = v(xm.hp) - v(xm.hn)
  * chord: (i(+h) - i(-h)) / (2 h), each cell's output current i(outp) - i(outn)
  let ich = (i(vao) - i(vao2)) - (i(vbo) - i(vbo2))
  let iss = (i(vco) - i(vco2)) - (i(vdo) - i(vdo2))
  let dd = vector(3)
  let hh = vector(3)
  let gc = vector(3)
  let gs = vector(3)
  let vv = vector(3)
  let vv[0] = $v1
  let vv[1] = $v2
  let vv[2] = $v3
  let k = 0
  while k < 3
    let ta = 7u + k * 6u
    let tb = ta + 3u
    meas tran dm avg sd from=$&ta to=$&tb
    meas tran hm avg hd from=$&ta to=$&tb
    meas tran cm avg ich from=$&ta to=$&tb
    meas tran sm avg iss from=$&ta to=$&tb
    let dd[k] = dm
    let hh[k] = hm
    let gc[k] = abs(cm / (2 * hm))
    let gs[k] = abs(sm) / 10m
    let k = k + 1
  end
  * interpolate the balance (sp - sn = 0) on the bracketing pair of steps, and the cells' G there
  let j = 0
  if dd[1] * dd[2] < 0
    let j = 1
  end
  if dd[0] * dd[1] > 0
    if dd[1] * dd[2] > 0
      echo "master: the steps do not bracket the balance"
    end
  end
  let w = dd[j] / (dd[j] - dd[j+1])
  let vb = vv[j] + (vv[j+1] - vv[j]) * w
  let hb = hh[j] + (hh[j+1] - hh[j]) * w
  let gcb = gc[j] + (gc[j+1] - gc[j]) * w
  let gsb = gs[j] + (gs[j+1] - gs[j]) * w
  if $mode = 1
    set vb_1 = $&vb
    set hb_1 = $&hb
    set gch_1 = $&gcb
    set g0_1 = $&gsb
  else
    set vb_0 = $&vb
    set hb_0 = $&hb
    set gch_0 = $&gcb
    set g0_0 = $&gsb
  end
end
let fc = $fcsc
let balance_err_pct = ($gch_1 / fc - 1) * 100
let balance_err_nochop_pct = ($gch_0 / fc - 1) * 100
let chop_effect_pct = balance_err_pct - balance_err_nochop_pct
let tracking_err_pct = ($g0_1 / $gch_1 - 1) * 100
let fcsc_us = fc * 1e6
echo "fcsc_us = $&fcsc_us"
echo "code = $code"
echo "vbal_v = $vb_1"
echo "vref_held_v = $hb_1"
echo "balance_err_pct = $&balance_err_pct"
echo "vbal_nochop_v = $vb_0"
echo "balance_err_nochop_pct = $&balance_err_nochop_pct"
echo "chop_effect_pct = $&chop_effect_pct"
echo "tracking_err_pct = $&tracking_err_pct"
.endc
.end

loop_ota: Gm, A0, offset, output range, preset and supply current
.param vcm=0.95 vpre=1.2 vset=1.2
* bias: 10 uA into each OTA, as the bias block gives it
* x1 on a supply of its own: its current
vdd1 vdd1 0 {vdd}
vdd vdd 0 {vdd}
ib1 vdd1 ib1 10u
ib2 vdd ib2 10u
ib3 vdd ib3 10u
vcm cm 0 {vcm}
vpre vp 0 {vpre}
* x1, x2 integrate: ion = irel = 1
von on 0 {vdd}
* x1: open output; its DC point is set through a 1e9 s lowpass so out = vset while AC sees the open loop
* (the servo's input clamped to +-0.5 V: unclamped, at ff_cold with the 10 uA bias the operating point
* landed on a false solution with 12.8 mA in the OTA; clamped, on 18.9 uA: notes/loop_ota-double-bias.md)
rlp out1 lp 1e9
clp lp 0 1
ef inp0 cm vol='max(-0.5, min(0.5, vset-v(lp)))'
vac inp inp0 dc 0 ac 1
vn inn cm 0
x1 vdd1 0 inp inn out1 ib1 on on vp loop_ota
* x2: same inputs, out held at vset by a source: Gm = i / vin
x2 vdd 0 inp inn out2 ib2 on on vp loop_ota
vo2 out2 0 {vset}
* x3 into 20 pF (the tuning line): reset under +0.3 V error, +0.3 V for 40 us, -0.3 V for 40 us,
* reset at zero error, release
* large-signal: differential error vd (V); reset r3 = 1 sets ion = irel = 0
vd vd 0 pwl(0 0.3 45u 0.3 45.01u -0.3 85u -0.3 85.01u 0)
vr r3 0 pwl(0 1 5u 1 5.01u 0 85u 0 85.01u 1 90u 1 90.01u 0)
erun run3 0 vol='(1-v(r3))*{vdd}'
ep3 inp3 cm vol='0.5*v(vd)'
en3 inn3 cm vol='-0.5*v(vd)'
x3 vdd 0 inp3 inn3 out3 ib3 run3 run3 vp loop_ota
cl out3 0 20p
.csparam vddc={vdd}
.csparam vprec={vpre}
.control
set num_threads=1
* systematic offset, A0, Gm and current over the output range
let vl = vector(5)
let vl[0] = 0.6
let vl[1] = 0.9
let vl[2] = 1.2
let vl[3] = vddc - 0.25
let vl[4] = vddc - 0.2
let osl = vector(5)
let a0l = vector(5)
let gml = vector(5)
let iddl = vector(5)
let k = 0
while k < 5
  let vs = vl[k]
  alterparam vset = $&vs
  reset
  op
  let os = 1000*(v(inp)-v(inn))
  let ic = -1e6*i(vdd1)
  set osv = "$&os"
  set icv = "$&ic"
  ac lin 1 0.1 0.1
  let a = db(v(out1))
  let g = 1e6*mag(i(vo2))
  set av = "$&a"
  set gv = "$&g"
  setplot const
  let osl[k] = $osv
  let iddl[k] = $icv
  let a0l[k] = $av
  let gml[k] = $gv
  let k = k + 1
end
* operating range of vtune: 0.9 V .. VDD-0.25 V (entries 1..3)
let osop = vector(3)
let osop[0] = abs(osl[1])
let osop[1] = abs(osl[2])
let osop[2] = abs(osl[3])
let osmax = vecmax(osop)
let a0min = vecmin(a0l)
let gm = gml[2]
let a0 = a0l[2]
let os12 = osl[2]
let idd = iddl[2]
* x3's large-signal run
tran 20n 92u 0 100n
* preset error: at the end of a reset under +0.3 V error, and of one at zero error
meas tran pbig find v(out3) at=4.9u
* output range into 20 pF; slew from 1.3 to 1.5 V
meas tran vmax max v(out3) from=5u to=45u
meas tran t1 when v(out3)=1.3 rise=1
meas tran t2 when v(out3)=1.5 rise=1
meas tran vmin min v(out3) from=45u to=85u
* reset at zero error, and the step at its release
meas tran psmall find v(out3) at=89.9u
meas tran prel find v(out3) at=90.5u
let pev = vector(2)
let pev[0] = abs(pbig - vprec)
let pev[1] = abs(psmall - vprec)
let pe = 1000*vecmax(pev)
let ugf = gm*1e-6/(2*pi*20e-12)/1e3
let slew = 0.2/(t2-t1)/1e6
let rstep = 1000*(prel-psmall)
echo gm_us = $&gm
echo ugf_khz = $&ugf
echo a0_db = $&a0
echo a0_min_db = $&a0min
echo offset_mv = $&os12
echo offset_max_mv = $&osmax
echo vout_max_v = $&vmax
echo vout_min_v = $&vmin
echo slew_v_per_us = $&slew
echo preset_err_mv = $&pe
echo release_step_mv = $&rstep
echo idd_ua = $&idd
.endc
.end

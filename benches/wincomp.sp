wincomp: trip points, hysteresis, response time, sign comparator's offset and supply current
* rate: the ramp's 0.5 mV/us, in V/s
.param vwl=1.0 vwh=1.4 vpre=1.3 rate=0.5e3
.param tr={(vwh-vwl+0.2)/rate}
vdd vdd 0 {vdd}
ib vdd ib 5u
vl vwl 0 {vwl}
vh vwh 0 {vwh}
* vtune: 20 us below the window, 20 us inside, 20 us above, the last step ending 0.1 V past vwh;
* then a ramp down to vwl - 0.1 V and back up
vt vtune 0 pwl(0 {vwl-0.1} 20u {vwl-0.1} 20.01u {(vwl+vwh)/2} 40u {(vwl+vwh)/2} 40.01u {vwh+0.1}
+ 60u {vwh+0.1} {60u+tr} {vwl-0.1} {60u+2*tr} {vwh+0.1})
* vti: 0.1 V under vpreset, above it from 20 to 40 us (the current in both of cmp's states), then
* the same ramps as vtune's, 0.1 V either side of vpreset
vp vpreset 0 {vpre}
vi vti 0 pwl(0 {vpre-0.1} 20u {vpre-0.1} 20.01u {vpre+0.1} 40u {vpre+0.1} 40.01u {vpre-0.1}
+ 60u {vpre-0.1} {60u+tr} {vpre+0.1} {60u+2*tr} {vpre-0.1})
x1 vdd 0 vtune vwl vwh vti vpreset ib hi lo cmp wincomp
.csparam vh2={vdd/2}
.csparam vprec={vpre}
.csparam tstop={60u+2*tr}
.control
set num_threads=1
tran 0.2u $&tstop 0 1u
* supply current in each state
meas tran i1 avg i(vdd) from=10u to=20u
meas tran i2 avg i(vdd) from=30u to=40u
meas tran i3 avg i(vdd) from=50u to=60u
* response to the step past vwh
meas tran td when v(hi)=vh2 rise=1 from=40u
* trip points of hi and lo on the ramp, vtune falling and rising
meas tran thd when v(hi)=vh2 fall=1 from=60u
meas tran tld when v(lo)=vh2 rise=1 from=60u
meas tran tlu when v(lo)=vh2 fall=1 from=60u
meas tran thu when v(hi)=vh2 rise=1 from=60u
meas tran hi_dn find v(vtune) at=thd
meas tran lo_dn find v(vtune) at=tld
meas tran lo_up find v(vtune) at=tlu
meas tran hi_up find v(vtune) at=thu
* cmp's trip points on vti, rising and falling, against vpreset
meas tran tcu when v(cmp)=vh2 rise=1 from=60u
meas tran tcd when v(cmp)=vh2 fall=1 from=60u
meas tran cmp_up find v(vti) at=tcu
meas tran cmp_dn find v(vti) at=tcd
let iv = vector(3)
let iv[0] = -i1
let iv[1] = -i2
let iv[2] = -i3
let idd = 1e6*vecmax(iv)
let dly = 1e6*(td - 40.01e-6)
let hh = 1000*(hi_up - hi_dn)
let hl = 1000*(lo_up - lo_dn)
echo hi_up_v = $&hi_up
echo hi_dn_v = $&hi_dn
echo lo_up_v = $&lo_up
echo lo_dn_v = $&lo_dn
echo hyst_hi_mv = $&hh
echo hyst_lo_mv = $&hl
let cos = 1000*((cmp_up + cmp_dn)/2 - vprec)
let chy = 1000*(cmp_up - cmp_dn)
echo delay_us = $&dly
echo cmp_offset_mv = $&cos
echo cmp_hyst_mv = $&chy
echo idd_ua = $&idd
.endc
.end

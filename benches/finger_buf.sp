finger_buf: offset, gain error, phase margin, settling after a finger joins, supply current, noise
* bias: 10 uA into each buffer, as the bias block gives it
* xd on a supply of its own: offset, gain error and its current; 0.3 pF load
vdd1 vdd1 0 {vdd}
vdd vdd 0 {vdd}
ibd vdd1 ibd 10u
vtd td 0 1.3
xd vdd1 0 td od ibd finger_buf
cld od 0 0.3p
* xa, xb: closed loop at 0.3 pF and 5 pF; with unity feedback the loop gain is vtb / (vtune - vtb)
iba vdd iba 10u
ibb vdd ibb 10u
vta ta 0 dc 1.3 ac 1
xa vdd 0 ta oa iba finger_buf
cla oa 0 0.3p
xb vdd 0 ta ob ibb finger_buf
clb ob 0 5p
* xt1 (vtune 1.30 V), xt2 (vtune vdd - 0.2 V): 3 pF on, a 2 pF line held at 0 V joins at 1 us
* through 1 kOhm, as a finger_mux does
ibt1 vdd ibt1 10u
ibt2 vdd ibt2 10u
vt1 tt1 0 1.3
vt2 tt2 0 {vdd-0.2}
xt1 vdd 0 tt1 ot1 ibt1 finger_buf
xt2 vdd 0 tt2 ot2 ibt2 finger_buf
clt1 ot1 0 3p
clt2 ot2 0 3p
vj j 0 pwl(0 0 1u 0 1.002u 1)
vjb jb 0 pwl(0 1 0.99u 1 0.992u 0)
sj1 ot1 ln1 j 0 swj
sj2 ot2 ln2 j 0 swj
sp1 ln1 0 jb 0 swp
sp2 ln2 0 jb 0 swp
cln1 ln1 0 2p
cln2 ln2 0 2p
.model swj sw vt=0.5 vh=0.1 ron=1k roff=1e12
.model swp sw vt=0.5 vh=0.1 ron=10 roff=1e12
.csparam vddc={vdd}
* bypass off: it skips the small moves that the 1 mV settling reads
.options bypass=0
.control
set num_threads=1
* output noise into 5 pF at vtune 1.30 V, 10 kHz to 2 MHz
noise v(ob) vta dec 20 10k 2meg
setplot noise2
let nz = 1e6*onoise_total
set nzv = "$&nz"
save v(td) v(od) i(vdd1) v(ta) v(oa) v(ob) v(ot1) v(ot2)
* offset and current over vtune 1.25 V .. vdd - 0.2 V
setplot const
let vtop = vddc - 0.2
let vsw = vtop + 0.01
dc vtd 1.25 $&vsw 0.01
let os = 1000*(v(od) - v(td))
meas dc os130 find os at=1.3
meas dc ostop find os at=$&vtop
meas dc v130 find v(od) at=1.3
meas dc vtopo find v(od) at=$&vtop
meas dc ii find i(vdd1) at=1.3
let osmax = vecmax(abs(os))
let gerr = 100*((vtopo - v130)/(vtop - 1.3) - 1)
let idd = -1e6*ii
set os130v = "$&os130"
set ostopv = "$&ostop"
set osmaxv = "$&osmax"
set gerrv = "$&gerr"
set iddv = "$&idd"
set vtopov = "$&vtopo"
* loop gain at vtune 1.30 V and vdd - 0.2 V: the smaller margin of the two
setplot const
let pma = vector(2)
let pmb = vector(2)
let ugb = vector(2)
let k = 0
while k < 2
  if k = 0
    alter vta dc = 1.3
  else
    alter vta dc = $&vtop
  end
  ac dec 40 1k 1g
  let tla = v(oa)/(v(ta) - v(oa))
  let tlb = v(ob)/(v(ta) - v(ob))
  let dba = db(tla)
  let dbb = db(tlb)
  let pha = 180/pi*cph(tla)
  let phb = 180/pi*cph(tlb)
  meas ac fa when dba=0 fall=1
  meas ac fb when dbb=0 fall=1
  meas ac pa find pha at=fa
  meas ac pb find phb at=fb
  let pa0 = 180 + pa
  let pb0 = 180 + pb
  let fb0 = fb/1e6
  set pav = "$&pa0"
  set pbv = "$&pb0"
  set fbv = "$&fb0"
  setplot const
  let pma[k] = $pav
  let pmb[k] = $pbv
  let ugb[k] = $fbv
  let k = k + 1
end
let pm03 = vecmin(pma)
let pm5 = vecmin(pmb)
* join transient
tran 1n 3u 0 1n
meas tran f1 avg v(ot1) from=2.8u to=3u
meas tran f2 avg v(ot2) from=2.8u to=3u
meas tran dip1 min v(ot1) from=1u to=3u
meas tran dip2 min v(ot2) from=1u to=3u
let e1 = abs(v(ot1) - f1)
let e2 = abs(v(ot2) - f2)
meas tran tl1 when e1=1m cross=last
meas tran tl2 when e2=1m cross=last
wrdata finger_buf_join.dat v(ot1) v(ot2)
let s1 = (tl1 - 1u)*1e9
let s2 = (tl2 - 1u)*1e9
let st = vector(2)
let st[0] = s1
let st[1] = s2
let settle = vecmax(st)
let d2 = 1000*($vtopov - dip2)
echo offset_mv = $os130v
echo offset_top_mv = $ostopv
echo offset_max_mv = $osmaxv
echo gain_err_pct = $gerrv
echo phase_margin_03p_deg = $&pm03
echo phase_margin_5p_deg = $&pm5
let ugmin = vecmin(ugb)
echo ugf_5p_mhz = $&ugmin
echo settle_130_ns = $&s1
echo settle_top_ns = $&s2
echo settle_ns = $&settle
echo dip_top_mv = $&d2
echo idd_ua = $iddv
echo noise_uvrms = $nzv
.endc
.end

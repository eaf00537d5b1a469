integ: node 2's DC gain, unity-gain frequency and parasitic capacitance
.include $ROOT/cells/integ2.spice
vdd vdd 0 {vdd}
iref 0 iref 10u
xb vdd 0 iref vbn vbnc vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc bias
vo ib_ota 0 0.8
vw ib_wc 0 0.8
* vtune 1.3 V, middle code 8 (vtc3 = vtune)
vt vtune 0 1.3
ev vtc3 0 vtune 0 1
vid id 0 dc 0 ac 1
ep ip vcm id 0 0.5
en in vcm id 0 -0.5
* node 2 (integ2), driven by a half cell; its other input (from node 3) at the common mode
xn vdd 0 ip in vcm vcm op on vtune 0 0 0 vtc3 vbn vbnc vbpc vcm integ2
* one MIM unit on its own: the unit at this corner
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the same half cell into short circuits: its G
vsp sp 0 0.95
vsn sn 0 0.95
xg 0 ip in sp sn vtune 0 0 0 vtc3 vbn vbnc gm_half
.control
set num_threads=1
ac dec 50 100 100meg
* A0 with its sense resistors, and f_u
let hd = db(v(op) - v(on))
meas ac a0 find hd at=100
meas ac fu when hd=0
let gh = mag(i(vsp) - i(vsn))
meas ac g find gh at=1k
let icu = imag(i(vcu))
meas ac iu find icu at=1meg
let cunit = abs(imag(iu)) / (2 * 3.14159265 * 1e6)
* C_eff = G / (2 pi f_u), with G of the driving half cell from the same run
let ceff = g / (2 * 3.14159265 * fu)
* MIM a side: 2 x 14 floating units (integ2), and the cmfb's sense and Miller units (one each to
* nodes that are grounds for the differential signal)
let cmim = (2 * 14 + 2) * cunit
* parasitic = C_eff - the MIM a side: device and wire capacitance, which does not follow the MIM's
* corner (R4)
let cpar_pct = (ceff - cmim) / cmim * 100
let fu_mhz = fu / 1e6
let a0_db = a0
echo "a0_db = $&a0_db"
echo "fu_mhz = $&fu_mhz"
echo "cpar_pct = $&cpar_pct"
.endc
.end

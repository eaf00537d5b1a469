hound-ladder powerup: the lock bench from a supply ramp, en low until 30 us after it
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
.csparam vddc = {vdd}
.option bypass=0
.control
set num_threads=1
* en is tune_ctrl's only reset (asynchronous, active low; there is no power-on reset): it stays low
* while the supply comes up from 0 V in 100 ns and rises t_after once the supply is at its level.
* t_after = 30 us: with en low, the slowest node (the ladder's common mode at ss_hot) came within
* 5 mV of its final value 24.8 us after the ramp (this bench, dev, en at 30 us).  The clock starts at
* the ramp's end, at the corner's level.  The start is the operating point at time zero: every
* supply at 0 V, the input's common mode already at 0.9 V.  The run lasts 25 us after en (the lock
* bench's 40 would cost 3 minutes a corner; its lock takes at most about 13 us).
let t_ramp = 100n
let t_after = 30u
let t_en = t_ramp + t_after
let t_en1 = t_en + 1n
let t_clk = t_ramp + 1n
let t_stop = t_en + 25u
let t_after_us = t_after * 1e6
echo "t_after_ramp_us = $&t_after_us"
alter @vdd[pwl] = [ 0 0 $&t_ramp $&vddc ]
alter @ven[pwl] = [ 0 0 $&t_en 0 $&t_en1 $&vddc ]
alter @vclkon[pwl] = [ 0 0 $&t_ramp 0 $&t_clk 1 ]
save v(vtune) v(en) v(vdd) v(xdut.vti) v(xdut.vpreset) v(xdut.vcm) v(xdut.vbn) v(xdut.track) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
+ v(xdut.xlad.v1p) v(xdut.xlad.v1n) v(xdut.xlad.x2p) v(xdut.xlad.x2n) v(xdut.xlad.v3p)
+ v(xdut.xlad.v3n) v(xdut.xlad.x4p) v(xdut.xlad.x4n) v(outp) v(outn)
tran 5n $&t_stop
* vtune for post.py's lock time (en's edge read from powerup_en.dat)
wrdata powerup.dat v(vtune)
wrdata powerup_en.dat v(en)
* the start-up, for the plot: supply, bias, preset, loop integrator, and each ladder node's common mode
set wr_singlescale
set wr_vecnames
wrdata powerup_cm.dat v(vdd) v(xdut.vbn) v(xdut.vcm) v(xdut.vpreset) v(xdut.vti)
+ (v(xdut.xlad.v1p)+v(xdut.xlad.v1n))/2 (v(xdut.xlad.x2p)+v(xdut.xlad.x2n))/2
+ (v(xdut.xlad.v3p)+v(xdut.xlad.v3n))/2 (v(xdut.xlad.x4p)+v(xdut.xlad.x4n))/2
+ (v(outp)+v(outn))/2 v(xdut.track) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
unset wr_singlescale
unset wr_vecnames
* margins: vtune's mean over the last 2 us against each rail; read 5 ns before the stop, as the
* stop time printed as a number can land past the run's last point ("out of interval")
let t_end = t_stop - 5n
let t_tail = t_end - 2u
meas tran vfin avg v(vtune) from=$&t_tail to=$&t_end
meas tran vddv find v(vdd) at=$&t_end
let margin_hi_v = vddv - vfin
let margin_lo_v = vfin
* the code from the logic's outputs at the end (the top bit is sent inverted)
meas tran k0v find v(xdut.k0) at=$&t_end
meas tran k1v find v(xdut.k1) at=$&t_end
meas tran k2v find v(xdut.k2) at=$&t_end
meas tran k3v find v(xdut.k3) at=$&t_end
let code = (k0v gt (vddv / 2)) + 2 * (k1v gt (vddv / 2)) + 4 * (k2v gt (vddv / 2)) + 8 * (k3v le (vddv / 2))
echo "code = $&code"
echo "margin_hi_v = $&margin_hi_v"
echo "margin_lo_v = $&margin_lo_v"
.endc
.end

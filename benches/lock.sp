hound-ladder lock: lock time from enable, the code searched, and vtune's margin to each rail
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
* every device evaluated at every step: with bypass the whole-circuit transient wandered by 2 to 4 mVpp
* on vtune, the size of the lock window (notes/sim-bypass.md)
.option bypass=0
.control
set num_threads=1
* the start's operating point by gmin and source stepping, then a pseudo-transient: the
* pseudo-transient alone failed on this circuit (notes/top-op-event-alternation.md)
optran 0 1 1 50n 20u 0
save v(vtune) v(vdd) v(xdut.vti) v(xdut.vpreset) v(xdut.cmp) v(xdut.track) v(xdut.xfer)
+ v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
* en rises at 1 us; the run lasts 40 us after it
tran 5n 41u
wrdata lock.dat v(vtune)
* the loop's nodes over the run, for the lock plot: integrator, preset, sign, switches, code as sent
wrdata lock_loop.dat v(xdut.vti) v(xdut.vpreset) v(xdut.cmp) v(xdut.track) v(xdut.xfer)
+ v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3)
* margins: vtune's mean over the last 2 us against each rail
meas tran vfin avg v(vtune) from=39u to=41u
meas tran vddv find v(vdd) at=41u
let margin_hi_v = vddv - vfin
let margin_lo_v = vfin
* the code from the logic's outputs at the end (the top bit is sent inverted)
meas tran k0v find v(xdut.k0) at=41u
meas tran k1v find v(xdut.k1) at=41u
meas tran k2v find v(xdut.k2) at=41u
meas tran k3v find v(xdut.k3) at=41u
let code = (k0v gt (vddv / 2)) + 2 * (k1v gt (vddv / 2)) + 4 * (k2v gt (vddv / 2)) + 8 * (k3v le (vddv / 2))
echo "code = $&code"
echo "margin_hi_v = $&margin_hi_v"
echo "margin_lo_v = $&margin_lo_v"
.endc
.end

hound-ladder lock: lock time from enable, and vtune's margin to each rail
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
* every device evaluated at every step: with bypass the whole-circuit transient wandered by 2 to 4 mVpp
* on vtune, the size of the lock window (notes/sim-bypass.md)
.option bypass=0
.control
set num_threads=1
* the start's operating point by a pseudo-transient (notes/operating-point.md)
optran 0 0 0 50n 20u 0
save v(vtune) v(vdd)
* en rises at 1 us; the run lasts 40 us after it
tran 5n 41u
wrdata lock.dat v(vtune)
* margins: vtune's mean over the last 2 us against each rail
meas tran vfin avg v(vtune) from=39u to=41u
meas tran vddv find v(vdd) at=41u
let margin_hi_v = vddv - vfin
let margin_lo_v = vfin
echo "margin_hi_v = $&margin_hi_v"
echo "margin_lo_v = $&margin_lo_v"
.endc
.end

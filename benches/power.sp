hound-ladder power: supply power once locked, clock running, inputs at rest
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
* the start's operating point by gmin and source stepping, then a pseudo-transient: the
* pseudo-transient alone failed on this circuit (notes/top-op-event-alternation.md)
* every device evaluated at every step, the operating point too: with bypass, gmin stepping
* ended at points with vbn at 10 mV (notes/top-op-event-alternation.md)
option bypass=0
optran 0 1 1 50n 20u 0
save i(vdd) v(vdd)
* locked by 23 us; mean over the last 2 us
tran 5n 23u
meas tran idd avg i(vdd) from=21u to=23u
meas tran vddv find v(vdd) at=23u
let power_mw = -idd * vddv * 1000
echo "power_mw = $&power_mw"
.endc
.end

* hold.inc: the held benches' lock transient and hold (specification, part 2)
.control
set num_threads=1
* operating points by gmin and source stepping, then a pseudo-transient of 50 ns steps over 20 us
* (the same point as 10 ns steps within 1 mV, in a third of the time: notes/sim-unit-multiplicity.md);
* the pseudo-transient alone failed on this circuit (notes/top-op-event-alternation.md), and Newton
* and gmin stepping once reported success with nodes that broke KCL (notes/operating-point.md):
* every DC solution is checked below.
* every device evaluated at every step, the operating points too: with bypass, gmin stepping
* ended at points with vbn at 10 mV (notes/top-op-event-alternation.md)
option bypass=0
optran 0 1 1 50n 20u 0
save v(vtune) v(xdut.k0) v(xdut.k1) v(xdut.k2) v(xdut.k3) v(vdd) v(xdut.vtc0) v(xdut.vtc1) v(xdut.vtc2)
+ v(xdut.vtc3) v(xdut.vtb) i(vhold)
* the whole circuit from enable for 22 us (en at 1 us)
tran 5n 23u
* vtune: its mean over the last 2 us; the coarse code from tune_ctrl's outputs
meas tran vt_hold avg v(vtune) from=21u to=23u
meas tran k0v find v(xdut.k0) at=23u
meas tran k1v find v(xdut.k1) at=23u
meas tran k2v find v(xdut.k2) at=23u
meas tran k3v find v(xdut.k3) at=23u
meas tran vddv find v(vdd) at=23u
let b0 = k0v gt (vddv / 2)
let b1 = k1v gt (vddv / 2)
let b2 = k2v gt (vddv / 2)
let b3 = k3v gt (vddv / 2)
* the top bit is sent inverted (its finger driver inverts)
let code = b0 + 2 * b1 + 4 * b2 + 8 * (1 - b3)
* kept as variables: the transient's vectors are out of reach once the operating point is current
set vth = $&vt_hold
set c0 = $&b0
set c1 = $&b1
set c2 = $&b2
set c3 = $&b3
set cval = $&code
* hold: the switch ties vtune to that mean, the clock stops, and the logic's code outputs are
* forced through tc[3:0], as sent (the operating point restarts the logic, whose outputs read 0)
alter vhold dc = vt_hold
alter vholdon dc = 1
alter vclkon dc = 0
alter vtc0 dc = b0 * vddv
alter vtc1 dc = b1 * vddv
alter vtc2 dc = b2 * vddv
alter vtc3 dc = b3 * vddv
op
* hold_err_mv: vtune against the held value
let hold_err_mv = (v(vtune) - $vth) * 1000
* finger_err_mv: the worst finger line against its supply vtb (vtune through finger_buf) or 0, as
* its code bit says
let ferr = abs(v(xdut.vtc0) - $c0 * v(xdut.vtb))
let fk = abs(v(xdut.vtc1) - $c1 * v(xdut.vtb))
if fk gt ferr
  let ferr = fk
end
let fk = abs(v(xdut.vtc2) - $c2 * v(xdut.vtb))
if fk gt ferr
  let ferr = fk
end
let fk = abs(v(xdut.vtc3) - (1 - $c3) * v(xdut.vtb))
if fk gt ferr
  let ferr = fk
end
let finger_err_mv = 1000 * ferr
echo "vtune_held_v = $vth"
echo "code = $cval"
echo "hold_err_mv = $&hold_err_mv"
echo "finger_err_mv = $&finger_err_mv"
* the bench's own analysis follows in the same run
.endc

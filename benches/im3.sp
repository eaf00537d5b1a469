hound-ladder im3: two-tone IM3 at 0.5 and 1.0 Vppd output, tones 1.0 and 1.2 MHz, tuning held
.include $ROOT/benches/levels.inc
* the logic, built by Verilator (make rtl): several analyses run in one ngspice run here
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/hold.inc
.control
set num_threads=1
save v(outp) v(outn)
* equal input tones sized from the held gains at 1.0 and 1.2 MHz, so that the two together reach
* the target peak-to-peak at the output; post.py reports the peak-to-peak reached (im3_vppd)
ac lin 21 1meg 1.2meg
let hh = mag(v(outp) - v(outn))
let gsum = hh[0] + hh[20]
let a05 = 0.5 / (2 * gsum)
let a10 = 1.0 / (2 * gsum)
set a05 = $&a05
set a10 = $&a10
alter @vt1[sin] = [ 0 $a05 1meg ]
alter @vt2[sin] = [ 0 $a05 1.2meg ]
* 15 us: 10 us to settle, then one whole 5 us period for post.py's DFT (a second period moved the
* figures by 0.04 to 0.09 dB at tt: notes/signoff-time.md)
tran 2n 15u
wrdata im3_a.dat v(outp,outn)
alter @vt1[sin] = [ 0 $a10 1meg ]
alter @vt2[sin] = [ 0 $a10 1.2meg ]
tran 2n 15u
wrdata im3_b.dat v(outp,outn)
.endc
.end

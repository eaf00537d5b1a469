hound-ladder im3: two-tone IM3, spurs above 10 MHz and saturation margin at the peaks, tuning held
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
* lock, then tuning held at its locked value
.include $ROOT/benches/hold.inc
* the ladder's MOS that must stay saturated (sat_devs)
.include $ROOT/benches/ladder_devices.inc
.control
set num_threads=1
save v(outp) v(outn)
* tones at 1.0 and 1.2 MHz, equal at the input, sized from the held gains there so that the two
* together reach the target peak-to-peak at the output; post.py reports the peak-to-peak reached
* (im3_vppd)
ac lin 21 1meg 1.2meg
let hh = mag(v(outp) - v(outn))
let gsum = hh[0] + hh[20]
let a05 = 0.5 / (2 * gsum)
let a10 = 1.0 / (2 * gsum)
set a05 = $&a05
set a10 = $&a10
* 0.5 Vppd, with vds and vdsat of sat_devs for post.py's smallest margin over the settled window
alter @vt1[sin] = [ 0 $a05 1meg ]
alter @vt2[sin] = [ 0 $a05 1.2meg ]
set sat_vecs = ( )
foreach d $sat_devs
  save @{$d}[vds] @{$d}[vdsat]
  set sat_vecs = ( $sat_vecs @{$d}[vds] @{$d}[vdsat] )
end
* 15 us: 10 us to settle, then one whole 5 us period for post.py's DFT (a second period moved the
* figures by 0.04 to 0.09 dB at tt: notes/signoff-time.md); the 2 ns step (tmax = tstep) resolves
* the spur search's 125 MHz with 4 points a period
tran 2n 15u
wrdata im3_a.dat v(outp,outn)
set filetype=binary
write sat_tr.raw $sat_vecs
* the device vectors only for this run
delete all
save v(outp) v(outn)
* 1.0 Vppd
alter @vt1[sin] = [ 0 $a10 1meg ]
alter @vt2[sin] = [ 0 $a10 1.2meg ]
tran 2n 15u
wrdata im3_b.dat v(outp,outn)
.endc
.end

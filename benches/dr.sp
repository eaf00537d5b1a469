hound-ladder dr: dynamic range and output noise by device class, tuning held
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
* lock, then tuning held at its locked value
.include $ROOT/benches/hold.inc
.control
set num_threads=1
* DR: the swing at -40 dBc IM3 against the output noise over 10 kHz to 2 MHz (post.py)
* the lock's save list would leave .noise with no data: clear it for the noise run
delete all
* with a summary (the last 1), the plot holds each device's contribution too: post.py classes them
noise v(outp,outn) vid dec 50 10k 3meg 1
setplot previous
wrdata noise.dat onoise_spectrum
set filetype=binary
write noise_dev.raw
* held gains at the two tones
save v(outp) v(outn)
ac lin 21 1meg 1.2meg
let hh = mag(v(outp) - v(outn))
let gsum = hh[0] + hh[20]
set gsum = $&gsum
* two-tone runs at increasing output peak-to-peak; post.py interpolates where IM3 reaches -40 dBc
* and never extrapolates past the largest run; 15 us each: 10 us to settle, one whole 5 us period
foreach vpp 0.2 0.4 0.7 1.0 1.4
  let amp = $vpp / (2 * $gsum)
  set amp = $&amp
  alter @vt1[sin] = [ 0 $amp 1meg ]
  alter @vt2[sin] = [ 0 $amp 1.2meg ]
  tran 4n 15u
  wrdata dr_$vpp v(outp,outn)
end
.endc
.end

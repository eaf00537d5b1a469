hound-ladder dr: dynamic range over 10 kHz to 2 MHz, swing at -40 dBc IM3 over .noise, tuning held
.include $ROOT/benches/levels.inc
* the logic, built by Verilator (make rtl): several analyses run in one ngspice run here
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/hold.inc
.control
set num_threads=1
* the lock's save list would leave .noise with no data: clear it for the noise run
delete all
noise v(outp,outn) vid dec 50 10k 3meg
setplot previous
wrdata noise.dat onoise_spectrum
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

hound-ladder ac: band edge, ripple, 6 MHz attenuation, DC gain and saturation margin, tuning held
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
* vds and vdsat of each at the held operating point, for post.py's smallest margin; 0 first, so
* that a device that ngspice cannot find gives vdsat = 0, which post.py refuses
echo "* device vds vdsat (V) at the held operating point" > sat_op.txt
foreach d $sat_devs
  let svds = 0
  let svdsat = 0
  let svds = @{$d}[vds]
  let svdsat = @{$d}[vdsat]
  echo "$d $&svds $&svdsat" >> sat_op.txt
end
save v(outp) v(outn)
* |H| for post.py (DC gain: its 10 kHz point against the source's differential 1 V)
ac dec 50 10k 20meg
wrdata ac.dat mag(v(outp,outn))
.endc
.end

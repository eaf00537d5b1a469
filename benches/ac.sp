hound-ladder ac: band edge, ripple and 6 MHz attenuation, tuning held
.include $ROOT/benches/levels.inc
* tune_ctrl by Verilator (make rtl), which restarts for each analysis (notes/cosim-restart.md)
.model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
.include $ROOT/benches/fixture.inc
* lock, then tuning held at its locked value
.include $ROOT/benches/hold.inc
.control
set num_threads=1
save v(outp) v(outn)
* |H| for post.py
ac dec 50 10k 20meg
wrdata ac.dat mag(v(outp,outn))
.endc
.end

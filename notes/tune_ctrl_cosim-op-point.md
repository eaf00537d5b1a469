# tune_ctrl_cosim: rst read 0 at the operating point, so the loop started released

- Seen: v(rst) = 0 at t = 0 and 1.8 V only from 1.1 ns, though en = 0 holds rst in the RTL.
- Cause: d_cosim sets every output to 0 at its initialisation, and Icarus's first output comes one
  model delay (1 ns by default) later; also an `always @(negedge en)` sees no edge at time zero.
- Fix: in the RTL rst = rst_q | ~en (level, and it cannot glitch); in the wrapper rst is forced to 1
  (rstb to 0) for the first 2 ns, so the operating point is held; delay=0.3n in the deck's model line.
  The gate netlist has neither problem (level-sensitive reset).
- Run: /tmp/hA/t_cosim.sp, rst at 0, 5 ns and its release edge.
- Since: tune_ctrl's reset state is its all-zero output (run, irel, ion, track, xfer, chop and the
  code as sent all 0), so d_cosim's zeros at the operating point are the reset state and the
  wrapper forces nothing.

# tune_ctrl: Icarus "sorry" messages from bit selects in always_comb

- Seen: `iverilog -g2012 -Wall` on the search's RTL printed "sorry: constant selects in always_*
  processes are not fully supported" for `trial[0]` and `q[3:0]` read inside always_comb, and
  "Case unique/unique0 qualities are ignored" for a `unique case`; make check-logic fails on any
  Icarus message.
- Cause: Icarus 13 makes an always_comb sensitive to the whole vector when a part of it is read,
  and does not implement unique; both are harmless here, but they are messages.
- Fix: the selects are continuous assigns outside the block (last_trial, p_n), and the case is a
  plain case with a default.  Verilator's lint (-Wall) and Yosys (read_slang, synth) stay clean.
- Run: make rtl and make check-logic with no message from Icarus.

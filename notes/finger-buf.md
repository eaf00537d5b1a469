# finger_buf: a join's dip came back as a slow overshoot, 341 ns at ss_hot

- Seen: first cut (Cc 2 pF, Rz 8 kOhm, PM 66 to 75 deg at 5 pF) settled in 266 ns at tt and 341 ns at
  ss_hot after a 2 pF line at 0 V joined 3 pF through 1 kOhm. vtb dipped 0.37 V, was back within
  40 mV in 30 ns (m6 sourcing hundreds of uA), then rose 16 mV above its final value and took 250 ns
  to come back within 1 mV.
- Cause: the first stage integrates the dip on Cc, so the loop gives back an overshoot of the same
  area (about 4 mV us), which decays at the closed loop's rate (1.45 MHz at ss_hot). Cc alone could
  not be cut: at 1.2 pF with Rz 5 kOhm the output pole at 5 pF left 48 deg at ff_cold and the
  settling got worse.
- Fix: Rz raised to 26 kOhm (res_high_po_0p35 l=25), so its left-half-plane zero sits near the output
  pole at 5 pF, and Cc cut to 1 pF: unity-gain frequency at 5 pF 2.9 to 4.8 MHz, PM 64 to 80 deg;
  settling 145 to 207 ns. The pair went to 20/2 and the mirror to 32/1 lvt (weak inversion, vsg
  near m6's): systematic offset under 0.65 mV, random about 1.6 mV (1 sigma).
- Run: benches/finger_buf.sp, tt, ss_hot, ss_cold, ff_cold, scratch copies of the cell beside it.

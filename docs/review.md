# Review table: the design review's findings R1 to R10

Each finding of the design review (its failing case, in the plan) with the test or run that must
show it closed, the figure that run gave, and its status.  "tt" figures come from `signoff sim
signoff/hound-ladder.toml BENCH --corner tt` and the sign-off run named in the datasheet; a status
"open" is also on signoff/pending.  The second review's cases are in doc/design_review.rst.

| finding | test or run | figure | status |
|---|---|---|---|
| R1 fine range cannot keep the triode in triode at ff_cold | lock bench (vtune and its margins, every corner); gm_pair bench (G and its tuning slope, every corner); triode overdrive at the DR swing at ff_cold not yet printed | CI run of 774391e: locked vtune 1.253 tt, 1.217 ss_hot, 1.224 ss_cold, 1.220 V ff_cold, margin to vdd 0.547, 0.403, 0.396, 0.760 V; gm_pair G 98.5 uS tt (78.3 ss_hot, 140.2 ss_cold, 139.4 ff_cold), 1.98 %/10 mV at tt | open: the overdrive figure at ff_cold is not built (pending: r1_overdrive) |
| R2 sense resistors halve the integrator gain | integ bench: A0 of node 2 (half cells, the worst) with its sense resistors, every corner (row integ_a0) | CI run of 774391e: 43.1 dB tt, 33.7 ss_hot, 46.5 ss_cold, 45.8 ff_cold (8 MOhm sense, L=1 load cascodes) | open at ss_hot (pending: integ_a0) |
| R3 node scaling in whole pairs costs power; noise | power bench at tt (row power); dr bench prints noise_uvrms | CI run of 774391e: 3.788 mW at tt (28 half cells, 1.68 mA of pairs); noise 933.5 uVrms at tt against the plan's 220, swing 0.920 Vppd, DR 50.84 dB | power closed; noise open: current-source noise of sinks and loads dominates (pending: dynamic_range) |
| R4 band-edge budget missed terms at the cap corners | ac bench at every corner and 30 mismatch samples (rows band_edge, band_edge_mismatch); integ bench prints parasitic capacitance (row integ_cpar) | CI run of 774391e: edge 1.976 (tt), 1.183 (ss_hot), 3.353 (ss_cold), 1.822 MHz (ff_cold); 30 mismatch samples 1.456 to 2.129 MHz, 8 outside; node 2 parasitic 3.15 to 3.51 % of its MIM | open: corners and mismatch miss (pending: band_edge, band_edge_mismatch) |
| R5 switch overdrive at ss_cold | master bench at every corner (balance error, vtune forced); clkgen bench (gaps at every corner) | CI run of 774391e: master balance error (chop on) -10.0 % tt, -22.4 % ss_hot, -22.0 % ss_cold, -1.7 % ff_cold; -12.7 % at tt with chopping off; clkgen gaps 0.78 and 1.04 ns at tt, 0.39 and 0.68 ns at ff_cold | open: the balance error spreads over 20 % across the corners: the SC resistor's charge sharing against X and its settling at the slow corners (notes/ladder-trim.md, notes/clkgen-sim-cost.md); ph2-to-ph1 gap at ff_cold under 0.5 ns (pending: band_edge, clkgen_gap_21) |
| R6 chopping and the master's parasitics set a G the slaves lack | master bench: chopping on against off (row master_chop), balance error | CI run of 774391e: chop effect 2.71 % tt, 2.81 % ss_hot, 2.24 % ss_cold, 2.32 % ff_cold (limit 0.3 %); the balance error -10.0 % at tt is a charge-sharing effect of the SC resistor against X's capacitance, trimmed out at tt in the ladder's MIM counts (notes/ladder-trim.md) | open (pending: master_chop) |
| R7 node 1's input pairs have no sink headroom at ss_cold | dr and im3 benches at ss_cold | CI run of 774391e: at ss_cold IM3 -42.28 dBc (row im3: met there), DR 52.51 dB (592.2 uVrms, 0.707 Vppd); gm_in: W=60 lvt input pair in weak inversion, bodies on sources | open: DR misses at every corner (pending: dynamic_range) |
| R8 preset held only vtune; master and integrator wind up | lock bench from reset at every corner (peak_mv); tune_ctrl bench (row tune_ctrl_release) | CI run of 774391e: reset released on the 2nd clock edge after en at every corner (tune_ctrl bench); lock bench peak excursion 43.9 mV tt, 5.0 ss_hot, 1.3 ss_cold, 217 mV ff_cold | closed for the release; the excursion at ff_cold goes with a loop that does not settle there (pending: lock_time) |
| R9 lock transients did not fit the sign-off time | CI's wall time; each bench's time in the log | CI run of 774391e: .ci/run 19.4 minutes on 8 cores (sign-off 1127 s); ac runs 98 to 227 s each, dr 201 to 494, lock 202 to 446, model 116 to 205 (bench times in CI's log); the landed CI of 5e25272 took 107 minutes on CI's own machine, where one ac run at tt of the same tree took 344 s (8 runs at once) against 93 to 112 s here (notes/signoff-time.md) | met in that run; open until CI's own log shows it (pending: r9_signoff_time) |
| R10 soft hold switch shifts the held vtune | every held bench: hold_err_mv and finger_err_mv at the held operating point (rows hold_vtune, hold_fingers) | CI run of 774391e: hold_err within 0.003 mV and finger_err within 0.00004 mV at every corner (1 Ohm switch) | closed (rows hold_vtune, hold_fingers) |

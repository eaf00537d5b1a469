# Review table: the design review's findings R1 to R13, R19 to R23 and R27

Each finding of the design review (its failing case, in the plan) with the test or run that must
show it closed, the figure that run gave, and its status.  "tt" figures come from `signoff sim
signoff/hound-ladder.toml BENCH --corner tt` and the sign-off run named in the datasheet; a status
"open" is also on signoff/pending.  The second review's cases, and the fourth round's findings R28 to R42, are in doc/design_review.rst.

| finding | test or run | figure | status |
|---|---|---|---|
| R1 fine range cannot keep the triode in triode at ff_cold | gm_pair bench: the fine triode's overdrive at the +0.275 V peak at the search's code and the balance vtune, every corner (row triode_overdrive) | run of 9a09a9f (doc/design_review.rst): 0.412 tt, 0.401 ss_hot, 0.323 ss_cold, 0.367 V ff_cold, with vpreset from a triode replica (notes/triode-overdrive-preset.md) | closed (row triode_overdrive) |
| R2 sense resistors halve the integrator gain | integ bench: A0 of node 2 (half cells, the worst) with its sense resistors, every corner (row integ_a0) | CI run of 774391e: 43.1 dB tt, 33.7 ss_hot, 46.5 ss_cold, 45.8 ff_cold (8 MOhm sense, L=1 load cascodes) | open at ss_hot (pending: integ_a0) |
| R3 node scaling in whole pairs costs power; noise | power bench at tt (row power); dr bench prints noise_uvrms | CI run of 774391e: 3.788 mW at tt (28 half cells, 1.68 mA of pairs); noise 933.5 uVrms at tt against the plan's 220, swing 0.920 Vppd, DR 50.84 dB | power closed; noise open: current-source noise of sinks and loads dominates (pending: dynamic_range) |
| R4 band-edge budget missed terms at the cap corners | ac bench at every corner and 30 mismatch samples (rows band_edge, band_edge_mismatch); integ bench prints parasitic capacitance (row integ_cpar) | CI run of 774391e: edge 1.976 (tt), 1.183 (ss_hot), 3.353 (ss_cold), 1.822 MHz (ff_cold); 30 mismatch samples 1.456 to 2.129 MHz, 8 outside; node 2 parasitic 3.15 to 3.51 % of its MIM | open: corners and mismatch miss (pending: band_edge, band_edge_mismatch) |
| R5 switch overdrive at ss_cold | master bench at every corner (balance error, vtune forced); clkgen bench (gaps at every corner) | CI run of f2d9fbf: clkgen gaps ph2->ph1 1.20 tt, 1.88 ss_hot, 1.72 ss_cold, 0.68 ns ff_cold; the master's plate switches are lvt nMOS with lvt pMOS (the standard nMOS hardly conducted near 0.8 V at ss_cold: notes/master-plate-settling.md) | gaps closed (row clkgen_gap_21 met at every corner); the master at ss_cold is open (below, R11) |
| R6 chopping and the master's parasitics set a G the slaves lack | master bench: chopping on against off (row master_chop), balance error | CI run of f2d9fbf: chop effect 0.32 % tt, 0.82 % ss_hot (ss_cold and ff_cold: no valid balance, see R11); the chopper's edges now fall 2.0 to 3.9 ns inside phs (row clkgen_chop_in_phs) | open (pending: master_chop) |
| R7 node 1's input pairs have no sink headroom at ss_cold | dr and im3 benches at ss_cold | CI run of 774391e: at ss_cold IM3 -42.28 dBc (row im3: met there), DR 52.51 dB (592.2 uVrms, 0.707 Vppd); gm_in: W=60 lvt input pair in weak inversion, bodies on sources | open: DR misses at every corner (pending: dynamic_range) |
| R8 preset held only vtune; master and integrator wind up | lock bench from reset at every corner (peak_mv); tune_ctrl bench (row tune_ctrl_release) | CI run of 774391e: reset released on the 2nd clock edge after en at every corner (tune_ctrl bench); lock bench peak excursion 43.9 mV tt, 5.0 ss_hot, 1.3 ss_cold, 217 mV ff_cold | closed for the release; the excursion at ff_cold goes with a loop that does not settle there (pending: lock_time) |
| R9 lock transients did not fit the sign-off time | CI's wall time; each bench's time in the log | CI run of 774391e: .ci/run 19.4 minutes on 8 cores (sign-off 1127 s); ac runs 98 to 227 s each, dr 201 to 494, lock 202 to 446, model 116 to 205 (bench times in CI's log); the landed CI of 5e25272 took 107 minutes on CI's own machine, where one ac run at tt of the same tree took 344 s (8 runs at once) against 93 to 112 s here (notes/signoff-time.md) | met in that run; open until CI's own log shows it (pending: r9_signoff_time) |
| R10 soft hold switch shifts the held vtune | every held bench: hold_err_mv and finger_err_mv at the held operating point (rows hold_vtune, hold_fingers) | CI run of 774391e: hold_err within 0.003 mV and finger_err within 0.00004 mV at every corner (1 Ohm switch) | closed (rows hold_vtune, hold_fingers) |
| R11 the master balanced X's mean, not the capacitor's charge | master bench, vtune forced, at the code its search picks: balance error (row master_balance) | CI run of f2d9fbf: -0.20 % tt, -1.65 % ss_hot; at ss_cold the bench found no balance between 0.9 and 1.6 V at its code and at ff_cold the samples wandered, so -18.2 % and -39.6 % there are not the master's accuracy (dev runs before the buffered vpreset: +3.3 % ss_cold, +1.5 % ff_cold) | open at ss_hot, ss_cold, ff_cold (pending: master_balance) |
| R12 ripple on vtune ten times the lock window | lock bench: ripple over the last 2 us; chop at clk / 16, one transfer a chop period (rows tune_ctrl_chop, tune_ctrl_xfer) | CI run of f2d9fbf: 1.69 mVpp at tt (was 0.72 to 17.99 with the first cut's loop) | open: the 1 mVpp target is not met at tt, and the loop does not settle at ss_hot and ff_cold (pending: lock_time) |
| R13 the lock bench did not start at rest | tune_ctrl's reset state is its all-zero output (row tune_ctrl_off); lock bench drift over the microsecond before en | CI run of f2d9fbf: outputs 0 while en is low at every corner; drift -0.008 mV at tt | closed at tt; the corners' drift is in the datasheet |
| R19 sampling X missed the capacitor's charge | master bench: the plates sampled, the replica's gates holding the plates' references (notes/master-plate-settling.md, notes/master-reference-dip.md) | see R11 | open with R11 |
| R20 chop edges between X+ and X- | master bench: chop effect; clkgen: the edges inside phs | see R6 | open with R6 |
| R21 triode overdrive at the DR swing | four coarse fingers (1:2:4:8), fine device L = 5 um; gm_pair bench prints the overdrive (row triode_overdrive) | see R1 | closed |
| R22 coarse search and fine loop cannot start on one edge | tune_ctrl's four-bit search with vtune at vpreset and the integrator reset, one decision a chop period, then the fine loop (rows tune_ctrl_search, tune_ctrl_code_hi, tune_ctrl_code_lo; the logic's Icarus bench in CI; planted fault tune_ctrl_keep_sign caught) | CI run of f2d9fbf: 104 clocks to the fine loop, codes 15 and 0 with cmp held high and low; lock at tt ends at code 7 | the logic closed; the lock open (pending: lock_time) |
| R23 a common mode per node breaks the tracking | the master's references centred on vcm by their own cmfb (notes/master-reference-cm.md); the gm_pair bench feeds its cells at vcm | tracking error (row master_tracking), CI run of f2d9fbf: -0.49 % tt | closed at tt |
| R27 the loop sets a chord, the ladder runs on the slope | master bench: tracking error, a ladder cell's small-signal G against its chord at the held reference difference (row master_tracking) | CI run of f2d9fbf: -0.49 % tt, -2.08 % ss_hot, -2.59 % ss_cold, -1.14 % ff_cold; the first cut's 35 % gap at ss_cold was the references' common mode, not the chord (notes/master-reference-cm.md) | open at the corners where the pair compresses (pending: master_tracking) |

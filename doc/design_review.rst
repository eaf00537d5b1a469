Design review: cases from the second review of the plan
=======================================================

Cases found by reading the plan and the specification, and what the design does about each.  The
first review's findings (R1 to R10) and their tests are in the review table (docs/review.md).

1. The frozen coarse code cannot follow temperature
---------------------------------------------------
The plan chooses the coarse code once after enable and then freezes it while en stays high.  A
part enabled cold and then warmed (or the reverse) must cover the whole mobility change, about
1.9 : 1 from -40 to 85 C, with the fine line alone, whose range is about 1.5 : 1.  vtune then runs
into the loop amplifier's limit (band edge low) or the triode's overdrive falls under 0.2 V
(linearity lost), and re-enabling to search again interrupts the signal, which the specification
forbids.  Every sign-off run enables at one fixed temperature, so none of its rows shows this.

Held for the plan.  Status: not built.  The code is searched once after en rises; as built, a
temperature change across the range after that search takes the band edge out of its limit (it
fails), and en must be toggled for a new search (notes/coarse-code-temperature.md).  The rule is
that while en stays high the code keeps stepping from the window comparator, with hysteresis, and
each finger gate is ramped slowly enough for the fine loop to follow.  Listed on the pending list
(coarse_tracking), with a bench that enables at 85 C with the -40 C code, and the reverse.

2. Held AC and noise benches lost the coarse code
-------------------------------------------------
An operating point restarts the co-simulated logic, whose outputs read 0 there; the held .ac and
.noise would then run with every finger off while vtune alone was held, and the only check (vtune
against the held value) would still pass.

Held for the plan.  Status: fixed.  The top cell has a test force of the code, tc[2:0], OR-ed with
tune_ctrl's output bits before the finger switches (the top bit is sent inverted and its finger
driver inverts, so the all-zero output is the middle code: notes/lock-start-code.md); every held bench reads the code at the end of the lock
transient, forces it, and checks at the operating point both vtune (hold_err_mv) and every finger
line against vtune or 0 as its bit says (finger_err_mv).  Both are rows of the project's
configuration (hold_vtune, hold_fingers).

Review table: the fourth round (R28 to R42)
============================================

The design review's findings R28 to R42 (the reworked loop read and probed, and the revision read
again), each with its failing case, the fix, the test or run that shows it, the figure that run
gave, and its status.  "Run of 9a09a9f" is a full ``signoff run signoff/hound-ladder.toml`` of
commit 9a09a9f in a work tree (SIGNOFF FAIL: its failing rows are the ones on signoff/pending);
"dev" is ``signoff sim`` of one bench or a deck run by hand, named in the note cited.  A status
"open" is also on signoff/pending.  R1 to R13, R19 to R23 and R27 are in docs/review.md; R14 to R18
and R24 to R26 have no table entry yet (signoff/pending: review_table).

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 20 18 8

   * - finding
     - failing case
     - fix
     - test or run
     - figure
     - status
   * - R28 sinks set the noise, mostly flicker
     - node 2 at tt: four W=8 L=1 sinks 93 % of the output noise power; 859 uVrms, DR 43.7 to
       55.3 dB
     - sinks and loads L = 4 um, sinks over res_high_po (a half cell's unit about 1.5 kOhm),
       loads' fixed device over 1.4 kOhm; G raised to 200 uS (half cell 100 uS) at 40 uA a side;
       the budget by calculation (model/budget.py, in the datasheet)
     - dr bench: noise by device class at every corner (rows noise_sinks_loads, dynamic_range)
     - run of 9a09a9f: 165 uVrms tt, 131 ss_cold, 175 ff_cold; DR 65.2 / 65.7 / 63.9 dB; sinks
       and loads 73.7 % (tt) and 70.7 % (ss_cold) of the noise power; ss_hot gave no figure
       (the ladder oscillated, R34); dev after the R34 fix: DR 64.9 dB at ss_hot, sinks and loads
       67.9 %
     - DR met at every corner (dev at ss_hot); the share open (pending: noise_sinks_loads)
   * - R29 vcm a fraction of VDD
     - vcm 0.855 V at 1.62 V; sinks 40 mV into triode at the 0.5 Vppd peaks; IM3 -37 / -34 dBc
       at ss_hot / ss_cold
     - vcm midway between a bottom replica (pair Vgs over 8 kOhm) and a top replica (vbpc plus an
       lvt follower's Vsg); vbpc from the top replica; the n-cascodes dropped
       (notes/bias-replica-margins.md)
     - ac bench: smallest saturation margin at the held point; im3 bench: at the 0.5 Vppd peaks
       (row sat_margin_peak); integ bench: vcm and node 2's margins
     - run of 9a09a9f: held-point margin 85 / 98 / 118 / 74 mV (tt, ss_hot, ss_cold, ff_cold);
       at the peaks 83 / -244 / 75 / 73 mV; IM3 -48.9 / -30.8 / -46.3 / -46.6 dBc; node 2's
       load cascode at vcm -23 mV at ss_hot (integ bench), where the top replica reads the
       cascodes' edge high; after the grounded MIM units of R34, dev at ss_hot: IM3 -42.0 dBc,
       peaks 49.6 mV
     - met in dev runs at tt and ss_hot (rows im3, sat_margin_peak off the pending list); the
       next sign-off shows every corner
   * - R30 the triode's channel leads
     - gm_half's 22 um of triode: node 2 leads 1.98 deg at 2 MHz at tt; edge 1.45 MHz
     - effective triode length 5 um (fine L = 5, coarse fingers L = 5; gm_in L = 6.7); C_k from
       the design equations (model/ladder_design.py)
     - integ bench: each node's phase at 2 MHz (row integ_phase); band edge, ripple
     - run of 9a09a9f: worst node -0.23 / +0.44 / -0.04 / -0.21 deg; edge 1.990 / 1.963 / 2.118 /
       1.944 MHz; ripple 0.69 / 0.80 / 0.83 / 0.66 dB
     - phase closed; the edge open at ss_cold (pending: band_edge)
   * - R31 G follows the common mode; cmfb offset
     - cmfb pair W=4 L=1, about 7 mV at 3 sigma; 30 samples 1.09 to 1.67 MHz
     - cmfb pair W=200 L=4 (800 um2) in a current-mirror amplifier, lvt mirrors, tail saturated at
       ss_cold (notes/cmfb-headroom.md, notes/cmfb-offset.md)
     - cmfb bench: 30 mismatch samples (row cmfb_offset); ac bench's 30 samples (row
       band_edge_mismatch)
     - run of 9a09a9f: cmfb offset 3 sigma -1.38 / +1.07 mV; band edge over 30 samples 1.953 to
       2.077 MHz, none outside
     - band_edge_mismatch closed; the offset open (pending: cmfb_offset)
   * - R32 the search ends low
     - codes 1 to 4 low; 35 mV of drift in the hold; no reset between trials
     - not built (issue 12 step 3: a real hold, resets between trials, a latched comparator)
     - lock bench: code and distance from vpreset in finger steps (not printed yet)
     - run of 9a09a9f: held codes 7 / 15 / 8 / 2; gm_pair bench's code at vpreset 7 / 15 / 6 / 2
     - open (pending: loop_rework)
   * - R33 the fine loop's gain is low
     - k = 0.1 to 0.56 a chop period; lock 24.5 us at tt
     - loop OTA bias 10 uA (Gm 29 uS at tt; notes/loop_ota-double-bias.md); the finger lines from a
       unity buffer off vtune (cells/finger_buf.spice), so vtune's load no longer moves with the
       code; the integrator joined to vtune through the whole fine loop (notes/xfer-injection.md)
     - lock bench (rows lock_time, lock_time_tt); finger_buf bench (rows finger_buf_*)
     - dev, lock bench: 10.3 / 13.3 / 9.7 / 8.8 us (tt, ss_hot, ss_cold, ff_cold), k = 0.71 / 0.46 /
       0.8 / 0.75 to 1.0 from vtune's one-microsecond means; before the buffer 17.9 / 26.9 / 11.5 /
       9.9 us with k = 0.27 / 0.16 / 0.45 / 0.65
     - lock met in dev runs (rows off the pending list); the discrete-time loop's margin not shown
       (pending: loop_rework)
   * - R34 the filter oscillates at ss_hot
     - 58 MHz in the held IM3 run at ss_hot; vtune 85 to 89 mVpp
     - after the cell rework the ladder's common mode oscillated at 21.8 MHz (ss_hot, and at
       27.5 MHz in the lock run at ss_cold): 10 grounded MIM units a side on every node, paid for
       with 5 floating units (notes/ladder-cm-oscillation.md)
     - im3 bench: largest component above 10 MHz (row hf_spur); lock bench's ripple; the
       stability bench is not built
     - run of 9a09a9f (before the fix): hf spur -123.7 / -35.2 / -123.4 / -120.1 dBc; lock ripple
       2.9 / 84.9 / 78.5 / 2.9 mVpp; dev after it: -122.3 dBc at ss_hot and -127.5 at tt (im3
       bench), lock ripple 2.4 mVpp at ss_hot and 1.15 at ss_cold (lock bench)
     - met in dev runs (row hf_spur off the pending list); the stability bench open (pending:
       stability_bench)
   * - R35 every finger step kicks vtune
     - a finger line at 0 V joins vtune: 0.11 to 0.25 V dips
     - the finger lines join vtb, finger_buf's output, not vtune; the buffer sources the join's
       charge (its output stage pulled on through the Miller capacitor)
     - finger_buf bench: settling after a 2 pF line at 0 V joins 3 pF (row finger_buf_settle); the
       coarse-tracking bench (not built)
     - finger_buf bench, dev: back within 1 mV in 161 / 207 / 145 / 192 ns; vtb dips 0.43 to 0.52 V
     - the kick off vtune; a join still dips vtb, so a background step needs the ramp of R41
       (pending: coarse_tracking)
   * - R36 the chopper fails at ss_cold
     - standard-Vt nMOS in the chopper; output chopper breaks 60 uA
     - chopper nMOS lvt; the master's output chopper make-before-break
     - master bench (rows master_chop, master_balance)
     - run of 9a09a9f: chop effect 0.23 / 2.00 / 1.31 / -0.61 %; balance 4.75 / 2.69 / 1.72 /
       4.39 %; tracking -0.07 / 0.08 / 0.23 / 0.38 % (met)
     - tracking closed; balance and chop open (pending: master_balance, master_chop)
   * - R37 the master bench's code rule
     - the bench forced the ladder's code and ramped 0.9 to 1.6 V
     - the bench takes its code by the master's own sign and ramps around vpreset (vpreset - 0.3
       to vpreset + 0.35 V)
     - master bench at every corner
     - run of 9a09a9f: a balance bracketed at every corner (figures above)
     - closed for the bench; the master's accuracy open (R36)
   * - R38 resistor drops on sinks and loads do not fit 1.62 V
     - 1.74 to 1.80 V of stack at 0.5 Vppd
     - loads' drop near 0.05 V (fixed device) and the controlled device on the same vcmfb
       (notes/ladder-cm-latch.md); sinks about 0.06 V; vcm between the replicas
     - row sat_margin_peak; the budget beside the dr bench (datasheet's design section)
     - as R29
     - as R29
   * - R39 node 1's input cells
     - gm_in at 0.9 V cannot take degenerated sinks; G_in about 20 % high
     - gm_in on bare W=160 L=4 sinks from a local bare replica (notes/gm_in-bare-sinks.md),
       triodes L = 6.7 for the DC gain
     - dr bench: noise of gm_in apart; ac bench: DC gain
     - run of 9a09a9f: gm_in 56.7 of 165 uVrms at tt; DC gain -0.12 / -0.90 / +0.18 / +0.53 dB
     - closed
   * - R40 a shorter triode raises the fine loop's gain
     - vtune's capacitance falls with the triode
     - vtune's load is now 2 pF of MIM, the fine triodes' gates and vti's 2 pF (the coarse gates
       sit on the buffer); the explicit 8 pF MIM not built: the gain a chop period is 0.46 to
       1.0 without it (R33's figures)
     - lock bench's ripple; stability bench (not built)
     - dev, lock bench: ripple 0.15 / 0.12 / 0.13 / 0.22 mVpp
     - open (pending: loop_rework)
   * - R41 a background code step is a band-edge step
     - binary carries; no ramp; no hysteresis rule
     - not built (thermometer tracking, 100 us ramps)
     - coarse-tracking bench (not built)
     - none
     - open (pending: coarse_tracking)
   * - R42 the power does not pay for the noise plan
     - 1.4 x admittance at 60 uA a side per 100 uS: about 7 mW
     - 40 uA a side per 100 uS half cell; every block a line (model/budget.py)
     - power bench at tt; gm_pair HD3 at every corner
     - run of 9a09a9f: 4.53 mW at tt; HD3 -49.5 / -49.5 / -46.3 / -48.4 dB at 0.275 V peak
       (notes/gm_pair-hd3.md: three attempts)
     - power closed; HD3 open (pending: gm_pair_hd3)

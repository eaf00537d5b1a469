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

Held for the plan.  Status: not built yet (the code is held at its middle value).  The rule is
that while en stays high the code keeps stepping from the window comparator, with hysteresis, and
each finger gate is ramped slowly enough for the fine loop to follow.  Listed on the pending list
(coarse_search, coarse_tracking), with a bench that enables at 85 C with the -40 C code, and the
reverse.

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

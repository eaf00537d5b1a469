* levels.inc: the levels above the leaves, which the sign-off tool supplies itself
.include $ROOT/cells/integ1.spice
.include $ROOT/cells/integ2.spice
.include $ROOT/cells/integ3.spice
.include $ROOT/cells/integ4.spice
.include $ROOT/cells/integ5.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/master.spice
* tune_ctrl co-simulated; each deck carries the d_cosim .model line itself: the sign-off tool
* substitutes $ROOT in the deck, not inside a string of an include
.include $ROOT/cells/tune_ctrl_cosim.spice
.include $ROOT/cells/hound_ladder.spice

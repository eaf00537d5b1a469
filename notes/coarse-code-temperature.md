# The coarse code held across a temperature change

Seen: the pending row coarse_tracking and the README called coarse tracking only "not built".  They
did not say that the loop as built already misses the band edge when the temperature moves after
the search.  The README's first paragraph said that the loop "holds the band edge", with no
condition.
Cause: tune_ctrl searches the coarse code once after en rises and then runs the fine loop alone.
At one process and supply the search needs very different codes at the two ends of the range.  The
held benches end at code 7 at ss_cold (-40 C) and at code 15 at ss_hot (85 C), with vtune at
1.412 and 1.413 V (clean-clone CI of 5cf6693).  So after a change from one end to the other, the
fine line alone must make up eight code steps.  The design review's case 1 puts the fine line's
range at about 1.5 : 1, against about 1.9 : 1 of mobility change from -40 to 85 C.  vtune then
runs to its limit and the band edge leaves 1.9 to 2.1 MHz.  No bench of that case is built here, so
the failure is by that calculation, not by a run of this project.
Fix: none in the circuit (R41's coarse tracking is not built).  The README's first paragraph now
says that the loop holds the band edge at the temperature of its last code search.  The README's
status, the datasheet's conditions and the pending row coarse_tracking now say that such a change
takes the band edge out of its limit (it fails), and that en must be toggled for a new search
after it.
Run: none; the codes and vtune above are from the held benches of the clean-clone CI of 5cf6693.

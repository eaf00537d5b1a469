# The ladder has a latched common-mode operating point

Seen: the ac and im3 benches at ss_cold aborted ("Too many iterations without convergence" at the
lock transient's start). Their operating point, taken by the pseudo-transient after gmin and source
stepping failed, had node 1 at 0.54 V, node 2 at 1.61 V and the output at 0.40 V, every node's two
sides equal: a common-mode state, with vcm at 0.98 V and every bias line right.
Cause: each node's common mode is held by its cmfb through a quarter of the load current (the
controlled device, 10 uA of 40 a unit). A node whose inputs sit low takes its pairs' sources, and
with them its sinks, out of saturation; its loads then push the node to the supply, which the cmfb
cannot pull down, and the next node's pairs see that level at their gates. The chain holds itself.
Tried: every ladder node's outputs started at 1.0 V (.nodeset in benches/fixture.inc): the
pseudo-transient, which ramps the supplies as a power-up does, still ended in the latch.
Fix: the cmfb drives the whole load current (gm_load's W=90 device moved from vbp to vcmfb), so a
node whose sinks are out of saturation can turn its loads off and come down. The ac bench at
ss_cold then held the working point (vcm 0.97 V, every node at vcm) and its edge is 2.10 MHz. The
cmfb's loop carries four times the gate: its zero resistor went from 5 to 3 kOhm to keep 60 deg
(notes/cmfb-compensation.md). The nodeset stays as the start.
Run: ac and im3 benches at ss_cold, dev (/tmp runs), their run.log's operating point.

# vcm between two replicas: the replicas' own errors

Seen: the first bias of the new cell (bottom replica: the pair's Vgs over 25 kOhm at 10 uA; top
replica: vbpc plus a follower's Vsg) put vcm where the sink kept 278 mV and the load's cascode 146 mV
at ss_hot (integ bench's node 2, dev), so the top side ran out first at every corner.
Cause: the replicas are not the devices' edges: the follower's Vsg at 5 uA reads the cascode's edge
high, and the bottom's 25 kOhm was sized for a sink vdsat and drop of 0.25 V where the sink needs
about 0.2 V.
Fix: the bottom's resistor from 25 to 8 kOhm (res_high_po_0p35 l=7), sized where the two margins
come out equal: sink / cascode 149 / 159 mV at ss_hot, 191 / 221 ss_cold, 286 / 291 tt, 425 / 420
ff_cold (integ bench, dev runs in /tmp). The load's fixed device keeps 75 to 120 mV once the top
leaves it 0.31 V (31 kOhm): at 0.27 V it kept 40 mV, and the cmfb drove the controlled device into
triode to make up its current.

Tried: the load's W=90 device at W=180 (vdsat 0.05 V lower) with the top drop cut from 31 to
26 kOhm, to give the top side 0.05 V more: the cascode's margin fell to -45 mV at ss_cold and node
2's A0 to 25.9 dB (integ bench, dev): the follower replica does not move with the cascode's edge
as the drop does. Reverted.

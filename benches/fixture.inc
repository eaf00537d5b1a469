* fixture.inc: the specification's bench around hound_ladder (part 2, "common to all")
* supply from the corner
vdd vdd 0 {vdd}
* source: vid (AC 1, for .ac and .noise) in series with two tones (0 V until a bench sets them)
vid vx vy dc 0 ac 1
vt1 vy vz sin(0 0 1meg)
vt2 vz 0 sin(0 0 1.2meg)
* differential, 0.9 V common mode, 1 kOhm a side
vcmi cmi 0 0.9
ep sp cmi vx 0 0.5
en sn cmi vx 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn clk en iref vtune tc0 tc1 tc2 tc3 hound_ladder
* load: 10 kOhm differential, 2 pF a side
rl outp outn 10k
clp outp 0 2p
cln outn 0 2p
* clk 16 MHz, 1 ns edges, 0 to vdd; vclkon = 1 runs it
vclkr clkr 0 pulse(0 1 5n 1n 1n 30.25n 62.5n)
vclkon clkon 0 1
bclk clk 0 v = {vdd}*v(clkr)*v(clkon)
* en rises at 1 us
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iref 0 iref 10u
* coarse-code test force, as the logic sends the code (top bit inverted)
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
* hold switch: 1 Ohm (the specification allows 10) from vtune to vhold, closed by vholdon = 1
vholdon holdon 0 0
vhold vh 0 0
shold vtune vh holdon 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
* a start for the operating point: every ladder node's outputs near vcm. The ladder has a second,
* latched operating point (node 1 near 0.54 V, node 2 near the supply, the output near 0.4 V: each
* node's inputs take the pairs' sinks out of saturation, which the cmfb's quarter of the load
* current cannot answer), where the pseudo-transient landed at ss_cold (notes/ladder-cm-latch.md)
.nodeset v(xdut.xlad.v1p)=1.0 v(xdut.xlad.v1n)=1.0 v(xdut.xlad.x2p)=1.0 v(xdut.xlad.x2n)=1.0
+ v(xdut.xlad.v3p)=1.0 v(xdut.xlad.v3n)=1.0 v(xdut.xlad.x4p)=1.0 v(xdut.xlad.x4n)=1.0
+ v(outp)=1.0 v(outn)=1.0

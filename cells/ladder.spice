* ladder: the five nodes of the leapfrog
.subckt ladder vdd vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm
* pairs 28 half cells (1.68 mA), cmfb 5 x 15 uA
xn1 vdd vss inp inn x2p x2n v1p v1n vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm integ1
xn2 vdd vss v1p v1n v3p v3n x2p x2n vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm integ2
xn3 vdd vss x2p x2n x4p x4n v3p v3n vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm integ3
xn4 vdd vss v3p v3n outp outn x4p x4n vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm integ4
xn5 vdd vss x4p x4n outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm integ5
.ends ladder

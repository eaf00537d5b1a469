* hound_ladder: fifth-order 0.5 dB Chebyshev gm-C low-pass, 2 MHz band edge
.subckt hound_ladder vdd vss inp inn outp outn clk en iref vtune tc0 tc1 tc2 tc3
* bias from iref (10 uA sunk)
xbias vdd vss iref vbn vbp vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc bias
* logic: en 1 runs the loop, 0 resets it; clk 16 MHz; k0..k3 the code as sent (top bit inverted)
xctl vdd vss clk en cmp hi lo run runb irel irelb ion ionb track trackb xfer xferb chop k0 k1 k2 k3
+ tune_ctrl_cosim
xclk vdd vss clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb clkgen
* coarse code: tune_ctrl's bits OR the test force (tc0..tc3: tie low in use), then each finger line
* at vtune or vss
xor0 vdd vss k0 tc0 e0 e0b code_or
xor1 vdd vss k1 tc1 e1 e1b code_or
xor2 vdd vss k2 tc2 e2 e2b code_or
xor3 vdd vss k3 tc3 e3 e3b code_or
xfm0 vdd vss vtune e0 e0b vtc0 finger_mux
xfm1 vdd vss vtune e1 e1b vtc1 finger_mux
xfm2 vdd vss vtune e2 e2b vtc2 finger_mux
* the top bit's driver inverts (enables swapped): the logic's all-zero output is the middle code 8,
* so the operating point, taken with the co-simulated outputs at 0, is the reset state
xfm3 vdd vss vtune e3b e3 vtc3 finger_mux
* background switched-capacitor tuning master; sp, sn: its plate samples
xmas vdd vss vcm sp sn vtune vtc0 vtc1 vtc2 vtc3 vbn vbpc ph1 ph1b ph2 ph2b phs phsb fd fdb
+ c1 c1b c2 c2b run runb master
* loop integrator: sn into inp, so vti falls while G is too large (sp above sn); ion = 0 holds it,
* irel = 0 ties vti to vprl, 6 mV under vpreset (bias)
xota vdd vss sn sp vti ib_ota ion irel vprl loop_ota
* hold capacitor: 10 MIM units (2 pF). Each transfer moves vtune by Gm a T / (C_vti + C_vtune) of
* its error (a = 0.3 V/V, the master's sample per volt of vtune at tt): 0.22 a period with 8.2 pF,
* a 4.5 us time constant that left the lock at 30 us (notes/preset-buffer.md), 0.35 with 2 pF
xch vti vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* vtune, the fine tuning line: 10 MIM units (2 pF) beside about 7 pF of triode gates, which also
* keep it between transfers; a test pin that benches observe and hold
xct vtune vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* preset: vtune at vpreset while track = 0 (reset and code search); 5 + 5 um, 1.3 kOhm near 1.3 V
* at ss_cold: 12 ns into 9 pF
xtp vtune vpreset trackb track vdd vss sw_tg
* transfer: vti and vtune share their charge for one clock a chop period (xfer), so vtune moves
* once a period, after both chop halves; 5 + 5 um into 1.7 pF in series (2 with 12): about 3 ns,
* ten time constants within the 62.5 ns clock
xtx vti vtune xfer xferb vdd vss sw_tg
* window on vtune (hi, lo) and the integrator's sign against vpreset (cmp) for the code search
xwin vdd vss vtune vwl vwh vti vpreset ib_wc hi lo cmp wincomp
* filter: in from the mixer at 0.9 V common mode (the bench's 1 kOhm a side); out to the ADC driver,
* 2 pF a side and 10 kOhm differential
xlad vdd vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm ladder
.ends hound_ladder

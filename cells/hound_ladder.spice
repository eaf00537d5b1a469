* hound_ladder: fifth-order 0.5 dB Chebyshev gm-C low-pass, 2 MHz band edge
.subckt hound_ladder vdd vss inp inn outp outn clk en iref vtune tc0 tc1 tc2 tc3
* bias from iref (10 uA sunk)
xbias vdd vss iref vbn vbp vbpc vcm vpreset vprl vwl vwh ib_ota ib_wc ib_fb bias
* logic: en 1 runs the loop, 0 resets it; clk 16 MHz; k0..k3 the code as sent (top bit inverted)
xctl vdd vss clk en cmp hi lo run runb irel irelb ion ionb track trackb xfer xferb chop k0 k1 k2 k3
+ tune_ctrl_cosim
xclk vdd vss clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b phs phsb fd fdb clkgen
* coarse code: tune_ctrl's bits OR the test force (tc0..tc3: tie low in use), then each finger line
* at vtb (vtune, buffered) or vss
xor0 vdd vss k0 tc0 e0 e0b code_or
xor1 vdd vss k1 tc1 e1 e1b code_or
xor2 vdd vss k2 tc2 e2 e2b code_or
xor3 vdd vss k3 tc3 e3 e3b code_or
* the finger lines' supply: a unity buffer off vtune, so vtune's load is its MIM, the fine triodes and
* the loop integrator at every code (the on fingers' 0.4 to 4 pF of gates hung on vtune, and the fine
* loop's gain a chop period moved 0.16 to 0.65 over the corners with them), and a finger that joins
* pulls on the buffer, not on vtune
xfb vdd vss vtune vtb ib_fb finger_buf
xfm0 vdd vss vtb e0 e0b vtc0 finger_mux
xfm1 vdd vss vtb e1 e1b vtc1 finger_mux
xfm2 vdd vss vtb e2 e2b vtc2 finger_mux
* the top bit's driver inverts (enables swapped): the logic's all-zero output is the middle code 8,
* so the operating point, taken with the co-simulated outputs at 0, is the reset state
xfm3 vdd vss vtb e3b e3 vtc3 finger_mux
* background switched-capacitor tuning master; sp, sn: its plate samples
xmas vdd vss vcm sp sn vtune vtc0 vtc1 vtc2 vtc3 vbn vbpc ph1 ph1b ph2 ph2b phs phsb fd fdb
+ c1 c1b c2 c2b run runb master
* loop integrator: sn into inp, so vti falls while G is too large (sp above sn); ion = 0 holds it,
* irel = 0 ties vti to vprl, 6 mV under vpreset (bias)
xota vdd vss sn sp vti ib_ota ion irel vprl loop_ota
* hold capacitor: 10 MIM units (2 pF); joined to vtune through the fine loop, so the loop integrates
* on both: vtune moves Gm a T / C_total of its error a chop period (a, the master's sample per volt of
* vtune): 0.71 tt, 0.46 ss_hot, 0.8 ss_cold, 0.75 to 1.0 ff_cold (lock bench: notes/xfer-injection.md)
xch vti vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* vtune, the fine tuning line: 10 MIM units (2 pF) beside the triode gates; a test pin that benches
* observe and hold
xct vtune vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
* preset: vtune at vpreset while track = 0 (reset and code search); 5 + 5 um, 1.3 kOhm near 1.3 V
* at ss_cold: 12 ns into 9 pF
xtp vtune vpreset trackb track vdd vss sw_tg
* join: vti to vtune while xfer = 1, the whole fine loop (a join once a chop period kicked vtune by
* about 1 mV each way with this switch's charge, 2.7 mVpp of ripple: notes/xfer-injection.md); the
* replica's chopped offset then rides on vtune as a triangle on vti's and vtune's capacitance together
* (lock ripple 0.12 to 0.22 mVpp)
xtx vti vtune xfer xferb vdd vss sw_tg
* window on vtune (hi, lo) and the integrator's sign against vpreset (cmp) for the code search
xwin vdd vss vtune vwl vwh vti vpreset ib_wc hi lo cmp wincomp
* filter: in from the mixer at 0.9 V common mode (the bench's 1 kOhm a side); out to the ADC driver,
* 2 pF a side and 10 kOhm differential
xlad vdd vss inp inn outp outn vtune vtc0 vtc1 vtc2 vtc3 vbn vbp vbpc vcm ladder
.ends hound_ladder

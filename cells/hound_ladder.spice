* hound_ladder: fifth-order 0.5 dB Chebyshev gm-C low-pass, 2 MHz band edge
.subckt hound_ladder vdd vss inp inn outp outn clk en iref vtune tc0 tc1 tc2
* bias from iref (10 uA sunk)
xbias vdd vss iref vbn vbnc vbpc vcm vrefp vrefn vpreset vwl vwh ib_ota ib_wc bias
* logic: en 1 runs the loop, 0 resets it; clk 16 MHz
xctl vdd vss clk en hi lo rst rstb chop k0 k1 k2 tune_ctrl_cosim
xclk vdd vss clk chop ph1 ph1b ph2 ph2b c1 c1b c2 c2b clkgen
* coarse code: tune_ctrl's bits OR the test force (tc0..tc2: tie low in use), then each finger line
* at vtune or vss
xor0 vdd vss k0 tc0 e0 e0b code_or
xor1 vdd vss k1 tc1 e1 e1b code_or
xor2 vdd vss k2 tc2 e2 e2b code_or
xfm0 vdd vss vtune e0 e0b vtc0 finger_mux
xfm1 vdd vss vtune e1 e1b vtc1 finger_mux
* the top bit's driver inverts (enables swapped): the logic's all-zero output is the middle code, so
* the operating point, taken with the co-simulated outputs at 0, is the reset state
xfm2 vdd vss vtune e2b e2 vtc2 finger_mux
* background switched-capacitor tuning master
xmas vdd vss vrefp vrefn vcm xp xn vtune vtc0 vtc1 vtc2 vbn vbnc vbpc ph1 ph1b ph2 ph2b c1 c1b c2 c2b
+ rst rstb master
* loop integrator: X- into inp, so vtune falls while G is too large (X+ above X-); it integrates onto
* vti, and vtune follows through a 10 kOhm low-pass with the triode gates and 2 pF (about 1.7 MHz),
* which takes the switched capacitors' 16 MHz ripple out of the triodes' gates (notes/vtune-ripple.md:
* 50 kOhm, 350 kHz, cost the loop its damping)
xota vdd vss xn xp vti ib_ota rst vpreset loop_ota
* hold capacitor: 40 MIM units (8.2 pF); with the OTA's 15 uS and the master's 0.41 V/V, a loop
* time constant of 1.3 us on it alone, about 2.8 us with the low-pass's 2 pF and the triode gates
* (lock 8.75 us at tt from the preset, CI run of 04e709c); the low-pass costs 4 deg of phase margin
xch vti vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=40 mult=40
* l=10 um of res_high_po (10 kOhm) and 10 MIM units (2 pF) beside about 7 pF of triode gates;
* vtune, the fine tuning line, is a test pin: benches observe and hold it
xrt vti vtune vss sky130_fd_pr__res_high_po_0p35 l=10
xct vtune vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xwin vdd vss vtune vwl vwh ib_wc hi lo wincomp
* filter: in from the mixer at 0.9 V common mode (the bench's 1 kOhm a side); out to the ADC driver,
* 2 pF a side and 10 kOhm differential
xlad vdd vss inp inn outp outn vtune vtc0 vtc1 vtc2 vbn vbnc vbpc vcm ladder
.ends hound_ladder

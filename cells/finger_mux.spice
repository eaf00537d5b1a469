* finger_mux: one coarse finger's gate line, vtc = the vtune pin (en_k = 1) or vss (en_k = 0)
.subckt finger_mux vdd vss vtune en_k en_kb vtc
* small and slow: it drives only MOS gates and moves only when the code moves
* the vtune pin: vtb, finger_buf's copy of vtune, in hound_ladder (1.3 to 1.7 V)
* pass TG, lvt: at ss, 1.62 V, -40 C the nMOS carries below about 0.9 V, the pMOS above
* pass nMOS, 1/0.15 lvt: conducts while vtune is below about vdd - 0.7 V
xn vtune en_k vtc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass pMOS, 3/0.35 lvt: 2 pF of finger gates within 1 mV of vtune in 0.11 us at 0.9 V, the TG's
* weakest point (ss, 1.62 V, -40 C)
xp vtune en_kb vtc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pull-down, 0.42/0.15: the off finger's gate held at vss (en_kb = not en_k, from an inverter at
* the level above)
xd vtc en_kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends finger_mux

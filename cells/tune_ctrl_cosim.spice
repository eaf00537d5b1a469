* tune_ctrl_cosim: tune_ctrl (rtl/tune_ctrl.sv) co-simulated by d_cosim, between analog pins
.subckt tune_ctrl_cosim vdd vss clk en cmp hi lo run runb irel irelb ion ionb track trackb xfer xferb chop vtc0 vtc1 vtc2 vtc3
* inputs: each pin compared with vdd/2 (the threshold follows the supply), 0.2 ns bridge delay
bmid mid vss v = 0.5*v(vdd,vss)
* d_cosim order (Icarus): inputs in declaration order, then outputs, vectors MSB first
* cmp, hi and lo reach the logic as 0 while en is low, when the logic ignores them (reset): XSPICE
* takes the analog operating point again whenever an event node moves after it, and a pseudo-
* transient's comparators cross the threshold on their way from zero, so with them passed through
* the whole circuit's operating point alternated without end at ss_cold once gmin stepping failed
* there (notes/top-op-event-alternation.md)
bcmpg cmpg vss v = v(cmp,vss)*v(en,vss)/v(vdd,vss)
bhig  hig  vss v = v(hi,vss)*v(en,vss)/v(vdd,vss)
blog  log  vss v = v(lo,vss)*v(en,vss)/v(vdd,vss)
ain [%vd(clk mid) %vd(en mid) %vd(cmpg mid) %vd(hig mid) %vd(log mid)] [dclk den dcmp dhi dlo]
+ tune_ctrl_ab
* the deck defines the model tune_ctrl_dc (a level, not a leaf); with Icarus for the logic's own bench:
*   .model tune_ctrl_dc d_cosim simulation="ivlng" sim_args=["$ROOT/build/tune_ctrl.vvp"] ...
* or with the Verilator library for decks that run several analyses in one ngspice run:
*   .model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
* delay: d_cosim's output delay, 1 ns by default; 0.3 ns stands for a sky130hd flop's clock-to-q
adut [dclk den dcmp dhi dlo] [drun direl dion dtrack dxfer dchop dvtc3 dvtc2 dvtc1 dvtc0] tune_ctrl_dc
* outputs: dac_bridge to 0/1 V, then a B-source scales them by v(vdd,vss), so every level is 0..vdd;
* d_cosim's outputs read 0 at the operating point, which is the logic's reset state
aout [drun direl dion dtrack dxfer dchop dvtc3 dvtc2 dvtc1 dvtc0]
+ [urun uirel uion utrack uxfer uchop uvtc3 uvtc2 uvtc1 uvtc0] tune_ctrl_db
* ideal sources: no supply current drawn (logic power: signoff/pending, tune_ctrl_flow)
brun   run   vss v = v(vdd,vss)*v(urun)
birel  irel  vss v = v(vdd,vss)*v(uirel)
bion   ion   vss v = v(vdd,vss)*v(uion)
btrack track vss v = v(vdd,vss)*v(utrack)
bxfer  xfer  vss v = v(vdd,vss)*v(uxfer)
bchop  chop  vss v = v(vdd,vss)*v(uchop)
bvtc0  vtc0  vss v = v(vdd,vss)*v(uvtc0)
bvtc1  vtc1  vss v = v(vdd,vss)*v(uvtc1)
bvtc2  vtc2  vss v = v(vdd,vss)*v(uvtc2)
bvtc3  vtc3  vss v = v(vdd,vss)*v(uvtc3)
* complements, made here from the same value (a gate netlist gives them from its own inverters)
brunb   runb   vss v = v(vdd,vss)*(1 - v(urun))
birelb  irelb  vss v = v(vdd,vss)*(1 - v(uirel))
bionb   ionb   vss v = v(vdd,vss)*(1 - v(uion))
btrackb trackb vss v = v(vdd,vss)*(1 - v(utrack))
bxferb  xferb  vss v = v(vdd,vss)*(1 - v(uxfer))
* 1 mV of hysteresis around vdd/2; 0.2 ns edges (the XSPICE default is 1 ns)
.model tune_ctrl_ab adc_bridge in_low=-1m in_high=1m rise_delay=0.2n fall_delay=0.2n
.model tune_ctrl_db dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.2n t_fall=0.2n
.ends tune_ctrl_cosim

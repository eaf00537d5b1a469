* tune_ctrl_cosim: tune_ctrl (rtl/tune_ctrl.sv) co-simulated by d_cosim, between analog pins
.subckt tune_ctrl_cosim vdd vss clk en hi lo rst rstb chop vtc0 vtc1 vtc2
* inputs: each pin compared with vdd/2 (the threshold follows the supply), 0.2 ns bridge delay
bmid mid vss v = 0.5*v(vdd,vss)
* d_cosim order (Icarus): inputs in declaration order, then outputs, vectors MSB first
ain [%vd(clk mid) %vd(en mid) %vd(hi mid) %vd(lo mid)] [dclk den dhi dlo] tune_ctrl_ab
* the deck defines the model tune_ctrl_dc (a level, not a leaf); with Icarus for the logic's own bench:
*   .model tune_ctrl_dc d_cosim simulation="ivlng" sim_args=["$ROOT/build/tune_ctrl.vvp"] ...
* or with the Verilator library for decks that run several analyses in one ngspice run:
*   .model tune_ctrl_dc d_cosim simulation="$ROOT/build/tune_ctrl_vl.so" delay=0.3n
* delay: d_cosim's output delay, 1 ns by default; 0.3 ns stands for a sky130hd flop's clock-to-q
adut [dclk den dhi dlo] [drst dchop dvtc2 dvtc1 dvtc0] tune_ctrl_dc
* d_cosim's outputs are 0 at the operating point and until Icarus's first step (one delay):
* rst is forced to 1 for the first 2 ns, so the operating point starts held; an unknown also reads 1
arst [drst] [urst] tune_ctrl_dbh
* outputs: dac_bridge to 0/1 V, then a B-source scales them by v(vdd,vss), so every level is 0..vdd
aout [dchop dvtc2 dvtc1 dvtc0] [uchop uvtc2 uvtc1 uvtc0] tune_ctrl_db
* ideal sources: no supply current drawn (logic power: signoff/pending, tune_ctrl_flow)
brst  rst  vss v = v(vdd,vss)*(time < 2n ? 1 : v(urst))
* rstb, the complement of rst, made here (a gate netlist gives it from its own inverter)
brstb rstb vss v = v(vdd,vss)*(time < 2n ? 0 : 1 - v(urst))
bchop chop vss v = v(vdd,vss)*v(uchop)
bvtc0 vtc0 vss v = v(vdd,vss)*v(uvtc0)
bvtc1 vtc1 vss v = v(vdd,vss)*v(uvtc1)
bvtc2 vtc2 vss v = v(vdd,vss)*v(uvtc2)
* 1 mV of hysteresis around vdd/2; 0.2 ns edges (the XSPICE default is 1 ns)
.model tune_ctrl_ab adc_bridge in_low=-1m in_high=1m rise_delay=0.2n fall_delay=0.2n
.model tune_ctrl_db  dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.2n t_fall=0.2n
.model tune_ctrl_dbh dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=0.2n t_fall=0.2n
.ends tune_ctrl_cosim

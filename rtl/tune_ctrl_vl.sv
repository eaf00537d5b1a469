// tune_ctrl_vl: tune_ctrl with vector ports, for ngspice's vlnggen (which orders ports by name).
`timescale 1ns / 1ps

// din = {clk, en, hi, lo}, dout = {rst, chop, vtc}: the Icarus build's port order, so
// cells/tune_ctrl_cosim.spice serves both
module tune_ctrl_vl (
    input  logic [3:0] din,
    output logic [4:0] dout
);
  logic rst, chop;
  logic [2:0] vtc;
  tune_ctrl u_ctl (.clk(din[3]), .en(din[2]), .hi(din[1]), .lo(din[0]), .rst(rst), .chop(chop),
                   .vtc(vtc));
  assign dout = {rst, chop, vtc};
endmodule

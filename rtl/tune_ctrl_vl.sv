// tune_ctrl_vl: tune_ctrl with vector ports, for ngspice's vlnggen (which orders ports by name).
`timescale 1ns / 1ps

// din = {clk, en, cmp, hi, lo}, dout = {run, irel, ion, track, xfer, chop, vtc}: the Icarus build's
// port order, so cells/tune_ctrl_cosim.spice serves both
module tune_ctrl_vl (
    input  logic [4:0] din,
    output logic [9:0] dout
);
  logic run, irel, ion, track, xfer, chop;
  logic [3:0] vtc;
  tune_ctrl u_ctl (.clk(din[4]), .en(din[3]), .cmp(din[2]), .hi(din[1]), .lo(din[0]), .run(run),
                   .irel(irel), .ion(ion), .track(track), .xfer(xfer), .chop(chop), .vtc(vtc));
  assign dout = {run, irel, ion, track, xfer, chop, vtc};
endmodule

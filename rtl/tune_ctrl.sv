// tune_ctrl: control of hound-ladder's background tuning loop.
`timescale 1ns / 1ps

// port order is the Icarus d_cosim order: inputs, then outputs
module tune_ctrl (
    input  logic       clk,   // 16 MHz; every flop on its rising edge
    input  logic       en,    // 1 runs the loop; asynchronous, from a pad
    input  logic       hi,    // window comparator: vtune above vwh
    input  logic       lo,    // window comparator: vtune below vwl
    output logic       rst,   // 1 holds master X+/X- at vcm, the loop integrator, vtune at vpreset
    output logic       chop,  // chopper control: clk/4, 0 while rst
    output logic [2:0] vtc    // coarse code, binary 1:2:4 finger units, sent as code ^ 3'b100
);

  localparam logic [2:0] VtcMid = 3'b100;  // 4 of 0..7 fingers' units: the middle of the range
  // output bits whose finger driver inverts: the all-zero output, which reset gives and which the
  // co-simulation gives at an operating point, is then the middle code
  localparam logic [2:0] VtcInv = 3'b100;

  logic en_meta;      // first synchroniser flop, may go metastable
  logic rst_q;        // second synchroniser flop
  logic [1:0] div;    // clk/4 divider; chop is its MSB

  // Two-flop reset synchroniser: en low holds rst at once (asynchronously, so the loop is held with
  // the clock stopped and from time zero); en rising releases rst on the second rising clk edge
  // after it, so master, integrator and preset are all released on that one edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      rst_q   <= 1'b1;
    end else begin
      en_meta <= 1'b1;
      rst_q   <= ~en_meta;
    end
  end
  // rst_q is already 1 whenever en is low; the OR makes that hold at time zero too, where a
  // simulator sees no en edge. It cannot glitch: en rises while rst_q is 1.
  assign rst = rst_q | ~en;

  // Chopper: clk/4, starts at 0 on the release edge, first rises two clocks later.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) div <= 2'd0;
    else     div <= div + 2'd1;
  end
  assign chop = div[1];

  // Coarse code: the middle value, loaded while rst and held.  A register, not a constant assign:
  // d_cosim sends only changes (notes/tune_ctrl-constant-code.md).
  logic [2:0] code;
  always_ff @(posedge clk or posedge rst) begin
    if (rst) code <= VtcMid;
    else     code <= code;
  end
  assign vtc = code ^ VtcInv;

  logic unused_ok;
  assign unused_ok = hi ^ lo;  // the window comparator's outputs: no code search reads them

endmodule

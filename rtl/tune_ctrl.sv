// tune_ctrl: control of hound-ladder's background tuning loop.
// Ports (Icarus d_cosim order: inputs clk en hi lo, then outputs rst chop vtc[2] vtc[1] vtc[0]):
//   clk  16 MHz system clock, every flop on its rising edge
//   en   1 runs the loop; asynchronous, from a pad
//   hi   window comparator: vtune above the upper window end (unused until the coarse search)
//   lo   window comparator: vtune below the lower window end (unused until the coarse search)
//   rst  1 holds the loop: master X+/X- at vcm, loop integrator reset, vtune at vpreset
//   chop chopper control, clk/4 square wave, held at 0 while rst
//   vtc  coarse code, binary (a finger of 2^k units for bit k, 1:2:4), sent as code ^ 3'b100: the
//        top bit's finger driver inverts, so the all-zero output, which the co-simulation gives at
//        the operating point and which reset gives, is the middle code
// Reset: en low holds rst at once (asynchronously, so the loop is held even with the clock stopped,
// and from time zero); en rising releases rst on the second rising clk edge after it (two-flop
// synchroniser), so master, integrator and preset are all released on that one edge.
`timescale 1ns / 1ps

module tune_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       hi,
    input  logic       lo,
    output logic       rst,
    output logic       chop,
    output logic [2:0] vtc
);

  localparam logic [2:0] VtcMid = 3'b100;  // 4 of 0..7 fingers' units: the middle of the range
  localparam logic [2:0] VtcInv = 3'b100;  // output bits whose finger driver inverts

  logic en_meta;      // first synchroniser flop, may go metastable
  logic rst_q;        // second synchroniser flop
  logic [1:0] div;    // clk/4 divider; chop is its MSB

  // Two-flop reset synchroniser: asynchronous assert, synchronous release.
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
  assign unused_ok = hi ^ lo;  // the window comparator's outputs: read by the code search

endmodule

// tune_ctrl: control of hound-ladder's background tuning loop.
`timescale 1ns / 1ps

// port order is the Icarus d_cosim order: inputs, then outputs
module tune_ctrl (
    input  logic       clk,    // 16 MHz; every flop on its rising edge
    input  logic       en,     // 1 runs the loop; asynchronous, from a pad
    input  logic       cmp,    // integrator output above vpreset at the decision: G too small
    input  logic       hi,     // window comparator: vtune above vwh
    input  logic       lo,     // window comparator: vtune below vwl
    output logic       run,    // 0 shorts master X+/X-; 1 from the release edge
    output logic       irel,   // 1 releases the loop integrator's output from vpreset
    output logic       ion,    // 1 integrates (tail on)
    output logic       track,  // 1: vtune follows the fine loop; 0: vtune at vpreset
    output logic       xfer,   // 1 joins the loop integrator to vtune, through the fine loop
    output logic       chop,   // master's chopper control
    output logic [3:0] vtc     // coarse code, binary 1:2:4:8 finger units, sent as code ^ 4'b1000
);

  // output bits whose finger driver inverts: the all-zero output, which reset gives and which the
  // co-simulation gives at an operating point, is then the middle code 1000
  localparam logic [3:0] VtcInv = 4'b1000;
  localparam logic [4:0] LeadLast = 5'd7;    // lead-in: 8 clocks
  localparam logic [4:0] WinLast = 5'd15;    // window: q 0..15, one chop period
  localparam logic [4:0] HoldLast = 5'd19;   // hold: q 16..19; the decision ends q 19
  localparam logic [4:0] StepLast = 5'd23;   // reset: q 20..23

  typedef enum logic [1:0] {
    Lead   = 2'd0,
    Search = 2'd1,
    Fine   = 2'd2
  } phase_t;

  logic en_meta;      // first synchroniser flop, may go metastable
  logic run_q;        // second synchroniser flop
  phase_t phase, phase_n;
  logic [4:0] q, q_n;         // clock within the lead-in or decision; the fine loop's p is q[3:0]
  logic [3:0] trial, trial_n;  // one-hot: the bit under decision
  logic [3:0] vtc_q, vtc_n;    // the code as sent (code ^ VtcInv): reset 0 is code 1000
  logic [3:0] code;
  logic irel_q, ion_q, track_q, xfer_q, chop_q;
  logic decide, last_trial;
  logic [4:0] p_n;             // the fine loop's next p

  // Two-flop reset synchroniser: en low resets every flop at once; en rising releases run on the
  // second rising clk edge after it, and the schedule counts from that edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      run_q   <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      run_q   <= en_meta;
    end
  end

  // next state; held in its reset value until the release edge has passed
  assign code = vtc_q ^ VtcInv;
  assign decide = run_q && (phase == Search) && (q == HoldLast);
  assign last_trial = trial[0];
  assign p_n = {1'b0, q[3:0] + 4'd1};
  always_comb begin
    phase_n = phase;
    q_n     = q;
    trial_n = trial;
    vtc_n   = vtc_q;
    if (run_q) begin
      case (phase)
        Lead: begin
          q_n = q + 5'd1;
          if (q == LeadLast) begin
            phase_n = Search;
            q_n     = 5'd0;
          end
        end
        Search: begin
          q_n = q + 5'd1;
          if (q == StepLast) begin
            q_n     = 5'd0;
            trial_n = trial >> 1;
            if (last_trial) phase_n = Fine;
          end
        end
        default: q_n = p_n;  // Fine: a free 4-bit counter
      endcase
    end
    // decision: cmp = 1 keeps the trial bit, cmp = 0 clears it; the next lower bit is the trial
    if (decide) vtc_n = (code & ~(trial & {4{~cmp}}) | (trial >> 1)) ^ VtcInv;
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      phase <= Lead;
      q     <= 5'd0;
      trial <= 4'b1000;
      vtc_q <= 4'b0000;
    end else begin
      phase <= phase_n;
      q     <= q_n;
      trial <= trial_n;
      vtc_q <= vtc_n;
    end
  end

  // outputs registered from the next state, so none decodes (or glitches) after a clock edge
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      irel_q  <= 1'b0;
      ion_q   <= 1'b0;
      track_q <= 1'b0;
      xfer_q  <= 1'b0;
      chop_q  <= 1'b0;
    end else begin
      irel_q  <= (phase_n == Fine) || (phase_n == Search && q_n <= HoldLast);
      ion_q   <= (phase_n == Fine) || (phase_n == Search && q_n <= WinLast);
      track_q <= (phase_n == Fine);
      // held through the fine loop: a join once a chop period kicked vtune by 1 mV each way
      // (its switch's charge; 2.7 mVpp of ripple at tt: notes/xfer-injection.md)
      xfer_q  <= (phase_n == Fine);
      chop_q  <= (phase_n == Fine || (phase_n == Search && q_n <= WinLast)) && q_n[3];
    end
  end

  // The AND with en gives 0 from time zero, where a simulator sees no en edge and the flops are
  // unknown until the first clock; it cannot glitch, as every flop is 0 whenever en rises.
  assign run   = run_q & en;
  assign irel  = irel_q & en;
  assign ion   = ion_q & en;
  assign track = track_q & en;
  assign xfer  = xfer_q & en;
  assign chop  = chop_q & en;
  assign vtc   = vtc_q & {4{en}};

  logic unused_ok;
  assign unused_ok = hi ^ lo;  // the window comparator: not read

endmodule

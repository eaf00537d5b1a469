// tune_ctrl_tb: tune_ctrl against a behavioural model of its schedule, with a plant for the loop.
`timescale 1ns / 1ps

module tune_ctrl_tb;

  // schedule, in clocks from the release edge
  localparam int Lead = 8;             // lead-in
  localparam int Win = 16;             // decision window: one chop period
  localparam int Hold = 4;             // integrator held, comparator settles
  localparam int Step = 24;            // one decision: window, hold, reset
  localparam int Bits = 4;
  localparam int FineK = Lead + Bits * Step;  // first fine-loop clock: 104
  localparam int ChopP = 16;           // fine-loop chop period, clocks
  localparam realtime Tclk = 62.5;     // 16 MHz
  localparam int MinChecks = 3400;     // fewer means part of the bench did not run (3704 run)

  logic clk = 1'b0;
  logic en = 1'b0;   // low from time zero
  logic hi = 1'b0, lo = 1'b0;
  logic cmp;
  logic run, irel, ion, track, xfer, chop;
  logic [3:0] vtc;

  tune_ctrl dut (.clk(clk), .en(en), .cmp(cmp), .hi(hi), .lo(lo), .run(run), .irel(irel),
                 .ion(ion), .track(track), .xfer(xfer), .chop(chop), .vtc(vtc));

  wire [9:0] dout = {run, irel, ion, track, xfer, chop, vtc};
  wire [3:0] dut_code = vtc ^ 4'b1000;

  always #(Tclk / 2) clk = ~clk;

  // plant: the integrator ends a window above vpreset while the code is below the target
  int target = 0;
  assign cmp = (int'(dut_code) < target);

  // the window comparator's outputs are not read: they toggle at random to show it
  int seed = 7;
  always @(negedge clk) {hi, lo} = 2'($random(seed));

  // ---- bookkeeping ----
  int checks = 0, errors = 0, printed = 0;
  task automatic fail(input string what);
    errors++;
    if (printed < 100) $display("tune_ctrl_tb: MISMATCH t=%0.3f ns T=%0d %s", $realtime, target, what);
    else if (printed == 100) $display("tune_ctrl_tb: (further mismatches not printed)");
    printed++;
  endtask
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---- reference model: clocks since the release edge (-1 before it) and the code ----
  int k = -1;          // the clock now running
  int en_edges = 0;    // rising clk edges since en rose
  int m_code = 8;

  function automatic logic [9:0] model_out(input int kk, input int code);
    bit r = 0, ir = 0, io = 0, tr = 0, xf = 0, ch = 0;
    int q, p;
    if (kk >= 0) begin
      r = 1;
      if (kk >= Lead && kk < FineK) begin
        q  = (kk - Lead) % Step;
        ir = q < Win + Hold;
        io = q < Win;
        ch = q >= Win / 2 && q < Win;
      end else if (kk >= FineK) begin
        p  = (kk - FineK) % ChopP;
        ir = 1;
        io = 1;
        tr = 1;
        ch = p >= ChopP / 2;
        xf = 1;
      end
    end
    return {r, ir, io, tr, xf, ch, 4'(code) ^ 4'b1000};
  endfunction

  always @(negedge en) begin
    k = -1;
    en_edges = 0;
    m_code = 8;
  end

  always @(posedge clk) begin
    int d, bitv;
    if (en === 1'b1) begin
      en_edges++;
      if (k >= 0) begin
        // the edge that ends a decision's q = 19
        if (k >= Lead && k < FineK && (k - Lead) % Step == Win + Hold - 1) begin
          d = (k - Lead) / Step;
          bitv = 8 >> d;
          if (m_code >= target) m_code = m_code - bitv;
          m_code = m_code + (bitv >> 1);
        end
        k++;
      end else if (en_edges == 2) k = 0;
    end
  end

  // ---- clock-by-clock comparison, mid-cycle, from time zero ----
  bit cmp_at_decision;
  bit d_kept[Bits], d_cleared[Bits];
  always @(negedge clk) begin
    logic [9:0] e;
    int q, d;
    e = model_out(k, m_code);
    checks++;
    if ($isunknown(dout)) fail($sformatf("k=%0d output X or Z: %b", k, dout));
    else if (dout !== e)
      fail($sformatf({"k=%0d {run irel ion track xfer chop vtc} = %b_%b_%b_%b_%b_%b_%b expected ",
                      "%b_%b_%b_%b_%b_%b_%b (code %0d, expected %0d)"},
                     k, dout[9], dout[8], dout[7], dout[6], dout[5], dout[4], dout[3:0],
                     e[9], e[8], e[7], e[6], e[5], e[4], e[3:0], dut_code, m_code));
    // search direction, from the design's own code: the bit decided follows cmp at its edge, and
    // the next lower bit is the next trial
    if (k >= Lead && k < FineK) begin
      q = (k - Lead) % Step;
      d = (k - Lead) / Step;
      if (q == Win + Hold - 1) cmp_at_decision = cmp;
      if (q == Win + Hold) begin
        if (dut_code[3-d] === 1'b1) d_kept[d] = 1;
        if (dut_code[3-d] === 1'b0) d_cleared[d] = 1;
        check(dut_code[3-d] === cmp_at_decision,
              $sformatf("decision %0d: cmp=%b at its edge, bit %0d of the code now %b", d,
                        cmp_at_decision, 3 - d, dut_code[3-d]));
        if (d < Bits - 1) check(dut_code[2-d] === 1'b1,
                                $sformatf("decision %0d: next trial bit %0d not set", d, 2 - d));
      end
    end
  end

  // ---- outputs change only on a rising clk edge or with en, and once a time step ----
  realtime t_pos = -1, t_en = -1;
  realtime t_chg[10];
  logic [9:0] prev_dout = 'x;
  realtime t_last = -1;  // dout's last change
  initial foreach (t_chg[i]) t_chg[i] = -1;
  always @(posedge clk) t_pos = $realtime;
  always @(en) t_en = $realtime;
  always @(dout) begin
    for (int i = 0; i < 10; i++)
      if (dout[i] !== prev_dout[i]) begin
        if ($realtime != 0 && $realtime != t_pos && $realtime != t_en)
          fail($sformatf("dout[%0d] changed off a clock edge and off en", i));
        if ($realtime != 0 && t_chg[i] == $realtime)
          fail($sformatf("dout[%0d] glitched (changed twice in one time step)", i));
        t_chg[i] = $realtime;
      end
    prev_dout = dout;
    t_last = $realtime;
  end

  // ---- fine loop: chop period, and xfer held high through it, measured from the edges ----
  realtime t_chop = -1;  // chop's last rise in the fine loop
  int n_period = 0, n_xfer = 0;
  always @(posedge chop)
    if (track === 1'b1) begin
      if (t_chop >= 0) begin
        check($realtime - t_chop == ChopP * Tclk,
              $sformatf("chop period %0.3f ns, expected %0.3f", $realtime - t_chop, ChopP * Tclk));
        check(xfer === 1'b1, "xfer low at a chop edge in the fine loop");
        n_period++;
      end
      t_chop = $realtime;
    end
  always @(negedge track) t_chop = -1;
  // xfer rises with track, in the same time step, and falls only with it (en low)
  always @(posedge xfer) begin
    n_xfer++;
    #0.0005;
    check(track === 1'b1 && t_chg[6] == t_chg[5],
          $sformatf("xfer rose at %0.3f ns, track last changed at %0.3f ns", t_chg[5], t_chg[6]));
  end
  always @(negedge xfer) begin
    #0.0005;
    check(track === 1'b0 && en === 1'b0 && t_chg[6] == t_chg[5],
          $sformatf("xfer fell at %0.3f ns with track %b and en %b", t_chg[5], track, en));
  end

  // ---- stimulus ----
  int n_async = 0, n_release = 0, n_final = 0;
  bit reached[16];

  // en rises off a clock edge; run must rise on the second rising edge after it
  task automatic enable(input realtime after_edge);
    @(posedge clk);
    #(after_edge);
    raise_en();
  endtask
  task automatic raise_en();
    int edges;
    en = 1'b1;
    edges = 0;
    while (run !== 1'b1 && edges < 4) begin
      @(posedge clk);
      edges++;
      #0.001;
    end
    check(edges == 2 && t_chg[9] == t_pos,
          $sformatf("run rose %0d clk edges after en (expected 2)", edges));
    n_release++;
  endtask

  // en falls off a clock edge: every output 0 in the same time step
  task automatic disable_now(input string where);
    realtime t_fall;
    t_fall = $realtime;
    check(run === 1'b1, $sformatf("%s: run not high before en fell", where));
    en = 1'b0;
    #0.001;
    check(dout === 10'b0 && t_last == t_fall,
          $sformatf("%s: outputs %b 1 ps after en fell, last change at %0.3f ns (en fell at %0.3f)",
                    where, dout, t_last, t_fall));
    n_async++;
  endtask

  task automatic wait_k(input int kk);
    while (k < kk) @(posedge clk);
  endtask

  // one whole search and fine loop for a target, en falling at fine-loop clock fall_p
  task automatic search(input int tgt, input realtime en_after, input int fall_p);
    int want;
    target = tgt;
    enable(en_after);
    wait_k(FineK + 3 * ChopP + fall_p);
    #(Tclk / 3);
    want = tgt == 0 ? 0 : tgt - 1;  // the highest code below the target
    check(dut_code === 4'(want) && m_code == want,
          $sformatf("final code %0d (model %0d), expected %0d", dut_code, m_code, want));
    if (dut_code === 4'(want)) reached[want] = 1;
    n_final++;
    disable_now($sformatf("fine loop, p=%0d", fall_p));
    repeat (3) @(posedge clk);
  endtask

  initial begin
    // en low from time zero: every output 0 at once, then while the clock runs
    #0.001;
    check(dout === 10'b0, $sformatf("outputs %b at time zero with en low", dout));
    repeat (4) @(posedge clk);
    // en shorter than the synchroniser: no release
    @(posedge clk);
    #10 en = 1'b1;
    @(posedge clk);
    #10 en = 1'b0;
    repeat (3) @(posedge clk);
    check(run === 1'b0, "run rose from an en pulse of one clock");
    // every target: each code reached, both directions of every bit
    for (int t = 0; t <= 16; t++) search(t, 3.0 + 3.5 * t, t % ChopP);
    // en falling in the middle of a search, then a whole search again from 1000
    target = 11;
    enable(20.0);
    wait_k(Lead + 2 * Step + 10);
    #(Tclk / 4);
    disable_now("decision 2 window");
    repeat (2) @(posedge clk);
    enable(40.0);
    wait_k(Lead + Step + Win + 1);
    #5;
    disable_now("decision 1 hold");
    repeat (2) @(posedge clk);
    // en low for 20 ns between two clock edges: the flops are reset without a clock, and the
    // release starts again
    enable(5.0);
    wait_k(Lead + 3 * Step + 2);
    #5;
    disable_now("decision 3 window, 20 ns low");
    #20;
    raise_en();
    wait_k(Lead + Step + 3);
    #5;
    disable_now("decision 1 after the restart");
    repeat (2) @(posedge clk);
    search(11, 50.0, 9);
    // summary
    foreach (d_kept[d])
      check(d_kept[d] && d_cleared[d], $sformatf("decision %0d not seen both kept and cleared", d));
    foreach (reached[c]) check(reached[c], $sformatf("final code %0d never reached", c));
    check(n_period >= 17 * 2 && n_xfer >= 18,
          $sformatf("fine loop measured %0d chop periods, %0d xfer rises", n_period, n_xfer));
    check(n_async == 22 && n_release == 22 && n_final == 18,
          $sformatf("%0d en falls, %0d releases, %0d final codes checked", n_async, n_release,
                    n_final));
    check(checks >= MinChecks, $sformatf("only %0d checks ran", checks));
    if (errors == 0) begin
      $display("tune_ctrl_tb: PASS (%0d checks)", checks);
      $finish;
    end
    $display("tune_ctrl_tb: FAIL (%0d of %0d checks)", errors, checks);
    $fatal(1, "tune_ctrl_tb: FAIL");
  end

  // a bench that hangs fails
  initial begin
    #2ms;
    $display("tune_ctrl_tb: FAIL (time-out)");
    $fatal(1, "tune_ctrl_tb: FAIL");
  end

endmodule

// Self-checking testbench of the conversion sequencer, unchopped and chopped.
`timescale 1ns / 1ps
`default_nettype none

module qc_ctrl_tb;

  localparam realtime PERIOD = 5000.0;  // 200 kHz

  logic       clk = 1'b0;
  logic       rstn;  // unknown until the power-up reset
  logic       start = 1'b0;
  logic [1:0] len = 2'd0;
  logic       chop = 1'bx;  // must matter only with start
  logic       int_rst;
  logic       busy;
  logic       done;
  logic       inv;
  logic [9:0] remaining;
  logic       final_cycle;

  int passed = 0;
  int failed = 0;
  int reset_unknown = 0;

  qc_ctrl dut (
    .clk         (clk),
    .rstn        (rstn),
    .start       (start),
    .len         (len),
    .chop        (chop),
    .int_rst     (int_rst),
    .busy        (busy),
    .done        (done),
    .inv         (inv),
    .remaining   (remaining),
    .final_cycle (final_cycle)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECK AND COUNT
  // A failed check is printed plainly, not through $error: the sign-off takes a line
  // that starts with ERROR for a bench that could not run, while the count is the verdict.
  localparam int PRINTED_FAILURES = 40;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= PRINTED_FAILURES)
        $display("check failed: %s at %0t", what, $realtime);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown of a concatenation even when every
  // bit is known, so the outputs are tested through a reduction instead.
  function automatic bit outputs_unknown();
    return (^{int_rst, busy, done, inv}) === 1'bx;
  endfunction

  function automatic int cycles_of(input logic [1:0] code);
    case (code)
      2'd0:    return 96;
      2'd1:    return 256;
      2'd2:    return 512;
      default: return 1024;
    endcase
  endfunction

  // EDGE RECORDER
  // Outputs may move only on a rising clock edge, or at once on reset.
  realtime last_clock_edge = -1.0;
  realtime last_reset_edge = -1.0;
  realtime int_rst_rise = -1.0, int_rst_fall = -1.0, busy_rise = -1.0, busy_fall = -1.0;
  realtime done_rise = -1.0, done_fall = -1.0, inv_rise = -1.0, inv_fall = -1.0;
  int      int_rst_rises = 0, busy_rises = 0, busy_falls = 0, inv_rises = 0, inv_falls = 0;

  always @(posedge clk) last_clock_edge = $realtime;
  always @(negedge rstn) last_reset_edge = $realtime;

  always @(int_rst or busy or done or inv)
    if ($realtime > 0.0)
      check($realtime == last_clock_edge || $realtime == last_reset_edge,
            "output moved away from a rising clock edge");

  always @(posedge int_rst) begin
    int_rst_rise = $realtime;
    int_rst_rises++;
  end
  always @(negedge int_rst) int_rst_fall = $realtime;
  always @(posedge busy) begin
    busy_rise = $realtime;
    busy_rises++;
  end
  always @(negedge busy) begin
    busy_fall = $realtime;
    busy_falls++;
  end
  always @(posedge done) done_rise = $realtime;
  always @(negedge done) done_fall = $realtime;
  always @(posedge inv) begin
    inv_rise = $realtime;
    inv_rises++;
  end
  always @(negedge inv) begin
    inv_fall = $realtime;
    inv_falls++;
  end

  // INV ON ITS TWO EDGES ONLY
  // Whatever the stimulus, INV rises only on the edge that starts a half-way reset
  // (int_rst rising while busy stays high) and falls only on the edge that raises DONE.
  always @(posedge clk) begin
    #1;
    if (inv_rise == last_clock_edge)
      check(int_rst === 1'b1 && int_rst_rise == last_clock_edge && busy === 1'b1 && busy_rise < last_clock_edge,
            "inv rises only on the edge that starts the half-way reset");
    if (int_rst_rise == last_clock_edge && busy === 1'b1)
      check(inv_rise == last_clock_edge, "the half-way reset raises inv");
    if (inv_fall == last_clock_edge)
      check(done === 1'b1 && done_rise == last_clock_edge && busy_fall == last_clock_edge,
            "inv falls only on the edge that raises done");
  end

  // NO UNKNOWN OUTPUT ONCE RESET
  always @(posedge clk)
    if (last_reset_edge >= 0.0 && outputs_unknown()) begin
      reset_unknown++;
      check(1'b0, "output unknown after reset");
    end

  // STIMULUS HELPERS
  // Inputs change on the falling edge, half a period from any sampling edge.
  task automatic request(input logic [1:0] code, input logic chopped, output realtime taken);
    @(negedge clk);
    start = 1'b1;
    len   = code;
    chop  = chopped;
    @(posedge clk);
    taken = $realtime;
    @(negedge clk);
    start = 1'b0;
    len   = ~code;     // len and chop must be held only with start
    chop  = ~chopped;
  endtask

  // ONE CONVERSION, EDGE BY EDGE
  // Edge k counts the rising edges after the one that takes START. Chopped, edge half + 1
  // starts the half-way reset and edge N + 2 raises DONE; unchopped, edge N + 1 does.
  task automatic run_length(input logic [1:0] code, input logic chopped);
    realtime taken;
    int      cycles, half, last_edge, reset_edge;
    int      int_rst_before, busy_before, inv_before;
    int      left;
    logic    expect_rst, expect_busy, expect_inv, expect_final;
    string   name;

    cycles     = cycles_of(code);
    half       = cycles / 2;
    last_edge  = chopped ? cycles + 2 : cycles + 1;
    reset_edge = chopped ? half + 1 : -1;
    name       = $sformatf("len %0d chop %0d", code, chopped);

    int_rst_before = int_rst_rises;
    busy_before    = busy_rises;
    inv_before     = inv_rises;
    request(code, chopped, taken);
    #1;
    check(int_rst === 1'b1 && busy === 1'b0 && done === 1'b0 && inv === 1'b0,
          {name, ": int_rst alone after the start edge"});
    check(int_rst_rise == taken, {name, ": int_rst rises on the start edge"});

    for (int k = 1; k < last_edge; k++) begin
      @(posedge clk);
      #1;
      expect_rst   = k == reset_edge;
      expect_busy  = 1'b1;
      expect_inv   = chopped && k >= reset_edge;
      // busy cycles left in this half after the current one
      left         = (chopped && k > reset_edge) ? half - 1 - (k - reset_edge - 1)
                   : chopped ? half - k : cycles - k;
      expect_final = (chopped ? k > reset_edge : 1'b1) && left == 0;
      check(int_rst === expect_rst && busy === expect_busy && done === 1'b0 && inv === expect_inv,
            $sformatf("%s: edge %0d gives int_rst %b busy %b done %b inv %b", name, k, int_rst, busy, done, inv));
      if (!expect_rst) begin
        check(remaining === 10'(left), $sformatf("%s: edge %0d leaves %0d, expected %0d", name, k, remaining, left));
        check(final_cycle === expect_final, $sformatf("%s: edge %0d final_cycle %b", name, k, final_cycle));
      end else begin
        check(final_cycle === 1'b0, $sformatf("%s: no final cycle in the half-way reset", name));
      end
    end

    @(posedge clk);
    #1;
    check(done === 1'b1 && busy === 1'b0 && int_rst === 1'b0 && inv === 1'b0 && final_cycle === 1'b0,
          {name, ": done after its cycles"});
    check(done_rise - taken == last_edge * PERIOD,
          $sformatf("%s: done %0.0f cycles after int_rst rose, expected %0d", name, (done_rise - taken) / PERIOD,
                    last_edge));
    check(busy_rises == busy_before + 1, {name, ": busy rises once"});
    check(busy_rise == taken + PERIOD && busy_fall == done_rise, {name, ": busy from the first reset's end to done"});
    if (chopped) begin
      check(int_rst_rises == int_rst_before + 2, {name, ": two int_rst pulses"});
      check(int_rst_rise == taken + (half + 1) * PERIOD, {name, ": half-way reset after the first half's cycles"});
      check(int_rst_fall - int_rst_rise == PERIOD, {name, ": half-way reset one cycle long"});
      check(inv_rises == inv_before + 1 && inv_rise == int_rst_rise, {name, ": inv rises with the half-way reset"});
      check(inv_fall == done_rise, {name, ": inv falls as done rises"});
      check(done_rise - int_rst_fall == half * PERIOD, {name, ": second half's cycles"});
    end else begin
      check(int_rst_rises == int_rst_before + 1, {name, ": one int_rst pulse"});
      check(int_rst_fall - int_rst_rise == PERIOD, {name, ": int_rst one cycle long"});
      check(inv_rises == inv_before, {name, ": inv stays low"});
      check(busy_fall - busy_rise == cycles * PERIOD,
            $sformatf("%s: busy %0.0f cycles, expected %0d", name, (busy_fall - busy_rise) / PERIOD, cycles));
    end

    repeat (3) @(posedge clk);
    #1;
    check(done === 1'b1 && busy === 1'b0 && int_rst === 1'b0 && inv === 1'b0,
          {name, ": done held while idle"});
  endtask

  // SEQUENCES
  initial begin
    realtime taken;
    realtime ignored;
    int      rises_before;
    int      inv_before;

    // Reset at power-up, with start asserted and chop unknown
    start = 1'b1;
    #1;
    rstn = 1'b0;
    #1;
    reset_unknown += outputs_unknown();
    check({int_rst, busy, done, inv} === 4'b0000, "reset acts before the first clock edge");
    repeat (3) @(posedge clk);
    #1;
    reset_unknown += outputs_unknown();
    check(!outputs_unknown(), "outputs known in reset");
    check({int_rst, busy, done, inv} === 4'b0000, "outputs low in reset");
    @(negedge clk);
    start = 1'b0;
    rstn  = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check({int_rst, busy, done, inv} === 4'b0000, "outputs low while idle after reset, chop unknown");

    // Every length in both modes; the modes take turns, so each follows the other
    for (int code = 0; code < 4; code++) begin
      run_length(code[1:0], 1'b0);
      run_length(code[1:0], 1'b1);
    end
    run_length(2'd3, 1'b0);
    run_length(2'd0, 1'b1);
    run_length(2'd1, 1'b1);

    // Done falls on the edge that takes the next start
    request(2'd0, 1'b1, taken);
    #1;
    check(done_fall == taken && int_rst_rise == taken, "done falls as int_rst rises");
    wait (done === 1'b1);

    // Starts, length and mode changes while converting are ignored
    rises_before = int_rst_rises;
    inv_before   = inv_rises;
    request(2'd1, 1'b1, taken);
    start = 1'b1;  // sampled on the edge that ends int_rst
    len   = 2'd3;
    chop  = 1'b0;
    @(negedge clk);
    start = 1'b0;
    repeat (50) @(posedge clk);
    request(2'd2, 1'b0, ignored);  // in the first half
    repeat (100) @(posedge clk);
    request(2'd0, 1'b0, ignored);  // in the second half
    #(taken + 256.5 * PERIOD - $realtime);  // falling edge before the last busy edge
    start = 1'b1;  // held over the last busy edge, the done edge and the one after
    len   = 2'd0;
    chop  = 1'b0;
    #(1.5 * PERIOD + 1.0);
    check(done === 1'b1 && busy === 1'b0 && inv === 1'b0, "busy ended after 256 chopped cycles despite starts");
    check(int_rst_rises == rises_before + 2, "only the half-way int_rst while busy");
    check(inv_rises == inv_before + 1, "one inv pulse despite starts");
    check(done_rise - taken == 258 * PERIOD, "length and mode sampled with start only");
    @(posedge clk);
    #1;
    check(int_rst === 1'b1 && done === 1'b0, "held start taken on the first idle edge");
    check(done_fall - done_rise == PERIOD, "done one cycle long under a held start");
    @(negedge clk);
    start = 1'b0;
    chop  = 1'b1;  // the held start took chop = 0: no half-way reset
    wait (done === 1'b1);
    check(inv_rises == inv_before + 1 && done_rise - int_rst_rise == 97 * PERIOD, "unchopped after a held start");

    // Reset in the second half of a chopped conversion acts at once
    request(2'd0, 1'b1, taken);
    repeat (70) @(posedge clk);
    #(PERIOD / 4.0);
    check(inv === 1'b1, "inv high in the second half");
    rstn = 1'b0;
    #1;
    check({int_rst, busy, done, inv} === 4'b0000, "asynchronous reset clears a conversion and inv");
    reset_unknown += outputs_unknown();
    repeat (2) @(posedge clk);
    @(negedge clk);
    rstn = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check({int_rst, busy, done, inv} === 4'b0000, "no done, busy or inv after a reset without start");
    run_length(2'd0, 1'b0);
    run_length(2'd0, 1'b1);

    $display("failures = %0d", failed);
    $display("reset_unknown = %0d", reset_unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #(PERIOD * 20000);
    $fatal(1, "watchdog: sequence never completed");
  end

endmodule

`default_nettype wire

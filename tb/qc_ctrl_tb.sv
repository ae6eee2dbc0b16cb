// Self-checking testbench of the conversion sequencer.
`timescale 1ns / 1ps
`default_nettype none

module qc_ctrl_tb;

  localparam realtime PERIOD = 5000.0;  // 200 kHz

  logic       clk = 1'b0;
  logic       rstn;  // unknown until the power-up reset
  logic       start = 1'b0;
  logic [1:0] len = 2'd0;
  logic       int_rst;
  logic       busy;
  logic       done;

  int passed = 0;
  int failed = 0;
  int reset_unknown = 0;

  qc_ctrl dut (
    .clk     (clk),
    .rstn    (rstn),
    .start   (start),
    .len     (len),
    .int_rst (int_rst),
    .busy    (busy),
    .done    (done),
    .remaining ()
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECK AND COUNT
  // A failed check is printed plainly, not through $error: the sign-off takes a line
  // that starts with ERROR for a bench that could not run, while the count is the verdict.
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("check failed: %s at %0t", what, $realtime);
    end
  endtask

  // Icarus 13 returns 1 from $isunknown of a concatenation even when every
  // bit is known, so the outputs are tested through a reduction instead.
  function automatic bit outputs_unknown();
    return (^{int_rst, busy, done}) === 1'bx;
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
  realtime int_rst_rise, int_rst_fall, busy_rise, busy_fall, done_rise, done_fall;
  int      int_rst_rises = 0;

  always @(posedge clk) last_clock_edge = $realtime;
  always @(negedge rstn) last_reset_edge = $realtime;

  always @(int_rst or busy or done)
    if ($realtime > 0.0)
      check($realtime == last_clock_edge || $realtime == last_reset_edge,
            "output moved away from a rising clock edge");

  always @(posedge int_rst) begin
    int_rst_rise = $realtime;
    int_rst_rises++;
  end
  always @(negedge int_rst) int_rst_fall = $realtime;
  always @(posedge busy) busy_rise = $realtime;
  always @(negedge busy) busy_fall = $realtime;
  always @(posedge done) done_rise = $realtime;
  always @(negedge done) done_fall = $realtime;

  // NO UNKNOWN OUTPUT ONCE RESET
  always @(posedge clk)
    if (last_reset_edge >= 0.0 && outputs_unknown()) begin
      reset_unknown++;
      check(1'b0, "output unknown after reset");
    end

  // STIMULUS HELPERS
  // Inputs change on the falling edge, half a period from any sampling edge.
  task automatic request(input logic [1:0] code, output realtime taken);
    @(negedge clk);
    start = 1'b1;
    len   = code;
    @(posedge clk);
    taken = $realtime;
    @(negedge clk);
    start = 1'b0;
    len   = ~code;  // len must be held only with start
  endtask

  task automatic run_length(input logic [1:0] code);
    realtime taken;
    int      rises_before;
    int      cycles;

    cycles       = cycles_of(code);
    rises_before = int_rst_rises;
    request(code, taken);
    #1;
    check(int_rst === 1'b1 && busy === 1'b0 && done === 1'b0,
          $sformatf("len %0d: int_rst alone after the start edge", code));
    check(int_rst_rise == taken, $sformatf("len %0d: int_rst rises on the start edge", code));

    wait (done === 1'b1);
    #1;
    check(int_rst_rises == rises_before + 1, $sformatf("len %0d: one int_rst pulse", code));
    check(int_rst_fall - int_rst_rise == PERIOD, $sformatf("len %0d: int_rst one cycle long", code));
    check(busy_rise == int_rst_fall, $sformatf("len %0d: busy rises as int_rst falls", code));
    check(busy_fall - busy_rise == cycles * PERIOD,
          $sformatf("len %0d: busy %0.0f cycles, expected %0d", code,
                    (busy_fall - busy_rise) / PERIOD, cycles));
    check(done_rise == busy_fall, $sformatf("len %0d: done rises as busy falls", code));

    repeat (3) @(posedge clk);
    #1;
    check(done === 1'b1 && busy === 1'b0 && int_rst === 1'b0,
          $sformatf("len %0d: done held while idle", code));
  endtask

  // SEQUENCES
  initial begin
    realtime taken;
    realtime ignored;
    int      rises_before;

    // Reset at power-up, with start asserted
    start = 1'b1;
    #1;
    rstn = 1'b0;
    #1;
    reset_unknown += outputs_unknown();
    check({int_rst, busy, done} === 3'b000, "reset acts before the first clock edge");
    repeat (3) @(posedge clk);
    #1;
    reset_unknown += outputs_unknown();
    check(!outputs_unknown(), "outputs known in reset");
    check({int_rst, busy, done} === 3'b000, "outputs low in reset");
    @(negedge clk);
    start = 1'b0;
    rstn  = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check({int_rst, busy, done} === 3'b000, "outputs low while idle after reset");

    // Every length
    for (int code = 0; code < 4; code++)
      run_length(code[1:0]);

    // Done falls on the edge that takes the next start
    request(2'd0, taken);
    #1;
    check(done_fall == taken && int_rst_rise == taken, "done falls as int_rst rises");
    wait (done === 1'b1);

    // Starts and length changes while converting are ignored
    rises_before = int_rst_rises;
    request(2'd1, taken);
    start = 1'b1;  // sampled on the edge that ends int_rst
    len   = 2'd3;
    @(negedge clk);
    start = 1'b0;
    repeat (50) @(posedge clk);
    request(2'd2, ignored);  // mid-conversion
    #(taken + 255.5 * PERIOD - $realtime);  // falling edge before the last busy edge
    start = 1'b1;  // held over the last busy edge, the done edge and the one after
    len   = 2'd0;
    #(1.5 * PERIOD + 1.0);
    check(done === 1'b1 && busy === 1'b0, "busy ended after 256 cycles despite starts");
    check(int_rst_rises == rises_before + 1, "no int_rst while busy");
    check(busy_fall - busy_rise == 256 * PERIOD, "length sampled with start only");
    @(posedge clk);
    #1;
    check(int_rst === 1'b1 && done === 1'b0, "held start taken on the first idle edge");
    check(done_fall - done_rise == PERIOD, "done one cycle long under a held start");
    @(negedge clk);
    start = 1'b0;

    // Reset in the middle of a conversion acts at once
    repeat (20) @(posedge clk);
    #(PERIOD / 4.0);
    rstn = 1'b0;
    #1;
    check({int_rst, busy, done} === 3'b000, "asynchronous reset clears a conversion");
    reset_unknown += outputs_unknown();
    repeat (2) @(posedge clk);
    @(negedge clk);
    rstn = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check({int_rst, busy, done} === 3'b000, "no done or busy after a reset without start");
    run_length(2'd0);

    $display("failures = %0d", failed);
    $display("reset_unknown = %0d", reset_unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #(PERIOD * 6000);
    $fatal(1, "watchdog: sequence never completed");
  end

endmodule

`default_nettype wire

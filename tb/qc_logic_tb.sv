// Self-checking testbench of the macro's logic: the decoder's words against the model's vectors, unchopped and chopped.
`timescale 1ns / 1ps
`default_nettype none

module qc_logic_tb;

  localparam realtime PERIOD   = 5000.0;  // 200 kHz
  localparam realtime BS_DELAY = 50.0;    // latch output after p2d falls
  localparam int      MAX_VECTORS = 256;

  logic               clk = 1'b0;
  logic               rstn;  // unknown until the power-up reset
  logic               start = 1'b0;
  logic [1:0]         len = 2'd0;
  logic               chop = 1'bx;  // must matter only with start
  logic               bs = 1'bx;    // no decision before the first clock
  logic               int_rst;
  logic               busy;
  logic               done;
  logic               inv;
  logic signed [20:0] dout;
  logic               dvalid;

  int passed = 0;
  int failed = 0;
  int reset_unknown = 0;

  qc_logic dut (
    .clk     (clk),
    .rstn    (rstn),
    .start   (start),
    .len     (len),
    .chop    (chop),
    .bs      (bs),
    .int_rst (int_rst),
    .busy    (busy),
    .done    (done),
    .inv     (inv),
    .dout    (dout),
    .dvalid  (dvalid)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // CHECK AND COUNT
  // A failed check is printed plainly, not through $error: the sign-off takes a line
  // that starts with ERROR for a bench that could not run, while the count is the verdict.
  // A wrong word fails every later check of the held outputs too, so only the first
  // failures are printed.
  localparam int PRINTED_FAILURES = 20;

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
    return (^{int_rst, busy, done, inv, dout, dvalid}) === 1'bx;
  endfunction

  function automatic logic [1:0] code_of(input int cycles);
    case (cycles)
      96:      return 2'd0;
      256:     return 2'd1;
      512:     return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  // VECTORS
  int                vector_count = 0;
  int                vector_cycles [MAX_VECTORS];
  bit                vector_chop   [MAX_VECTORS];
  int                vector_dout   [MAX_VECTORS];
  string             vector_label  [MAX_VECTORS];
  logic [0:1023]     vector_bits   [MAX_VECTORS];  // decision 0 at index 0

  task automatic read_vectors(input string path);
    int    file;
    int    fields;
    int    cycles;
    int    chopped;
    int    word;
    int    line_number = 0;
    string line;
    string label;
    string text;
    bit    lengths_seen [2][4];
    int    lengths_count = 0;

    file = $fopen(path, "r");
    if (file == 0) begin
      check(1'b0, $sformatf("vector file %s cannot be opened", path));
      return;
    end
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%d %d %d %s %s", cycles, chopped, word, label, text);
      if (fields != 5 || !(cycles == 96 || cycles == 256 || cycles == 512 || cycles == 1024)
          || !(chopped == 0 || chopped == 1) || text.len() != cycles || vector_count == MAX_VECTORS) begin
        check(1'b0, $sformatf("%s line %0d unreadable", path, line_number));
        continue;
      end
      vector_bits[vector_count] = '0;
      for (int j = 0; j < cycles; j++) begin
        if (text[j] != "0" && text[j] != "1")
          check(1'b0, $sformatf("%s line %0d: bit %0d is not 0 or 1", path, line_number, j));
        vector_bits[vector_count][j] = text[j] == "1";
      end
      vector_cycles[vector_count] = cycles;
      vector_chop[vector_count]   = chopped == 1;
      vector_dout[vector_count]   = word;
      vector_label[vector_count]  = label;
      lengths_seen[chopped][code_of(cycles)] = 1'b1;
      vector_count++;
    end
    $fclose(file);
    foreach (lengths_seen[mode, code])
      lengths_count += lengths_seen[mode][code];
    check(lengths_count == 8, $sformatf("%s covers %0d of the 4 lengths in 2 modes", path, lengths_count));
  endtask

  // EDGE RECORDER
  // Outputs may move only on a rising clock edge, or at once on reset.
  realtime last_clock_edge = -1.0;
  realtime last_reset_edge = -1.0;

  always @(posedge clk) last_clock_edge = $realtime;
  always @(negedge rstn) last_reset_edge = $realtime;

  always @(int_rst or busy or done or inv or dout or dvalid)
    if ($realtime > 0.0)
      check($realtime == last_clock_edge || $realtime == last_reset_edge,
            "output moved away from a rising clock edge");

  int inv_rises = 0;
  int inv_falls = 0;

  always @(posedge inv) inv_rises++;
  always @(negedge inv) inv_falls++;

  // NO UNKNOWN OUTPUT ONCE RESET
  always @(posedge clk)
    if (last_reset_edge >= 0.0 && outputs_unknown()) begin
      reset_unknown++;
      check(1'b0, "output unknown after reset");
    end

  // BITSTREAM
  // Every edge takes a decision, which reaches BS a latch delay later. Decisions
  // that no busy cycle carries are random, so that a decoder taking one is seen.
  int seed = 20261221;

  function automatic logic random_decision();
    return 1'($random(seed));
  endfunction

  task automatic decide(input logic decision);
    @(posedge clk);
    #(BS_DELAY);
    bs = decision;
  endtask

  // ONE CONVERSION
  // held_dout and held_dvalid are what the outputs showed when the last conversion ended,
  // and must show until this one ends. A wrong word is counted once, at its end.
  logic signed [20:0] held_dout = '0;
  logic               held_dvalid = 1'b0;

  task automatic convert(input int index, input int idle_cycles);
    int    cycles;
    int    half;
    bit    chopped;
    int    rises_before;
    int    falls_before;
    string name;

    cycles  = vector_cycles[index];
    half    = cycles / 2;
    chopped = vector_chop[index];
    name    = $sformatf("vector %0d (%0d cycles, %s, %s)", index, cycles, chopped ? "chopped" : "unchopped",
                        vector_label[index]);

    repeat (idle_cycles) begin
      decide(random_decision());
      #1;
      check(dout === held_dout && dvalid === held_dvalid, {name, ": outputs held while idle"});
      check(inv === 1'b0, {name, ": inv low while idle"});
    end

    rises_before = inv_rises;
    falls_before = inv_falls;
    @(negedge clk);
    start = 1'b1;
    len   = code_of(cycles);
    chop  = chopped;
    decide(random_decision());  // taken with start; the reset cycle carries it
    start = 1'b0;
    len   = ~len;  // len and chop must be held only with start
    chop  = ~chop;
    check(int_rst === 1'b1 && busy === 1'b0 && inv === 1'b0, {name, ": start taken"});
    check(dout === held_dout && dvalid === held_dvalid, {name, ": outputs held through the start edge"});

    for (int j = 0; j < cycles; j++) begin
      // Half-way reset: one whole cycle with BUSY held and INV raised on its first edge.
      // Its decision belongs to neither half, so BS carries a random one.
      if (chopped && j == half) begin
        @(posedge clk);
        #1;
        check(int_rst === 1'b1 && busy === 1'b1 && done === 1'b0, {name, ": half-way reset with busy high"});
        check(inv === 1'b1 && inv_rises == rises_before + 1, {name, ": inv rises with the half-way reset"});
        check(dout === held_dout && dvalid === 1'b0, {name, ": outputs held through the half-way reset"});
        #(BS_DELAY - 1.0);
        bs = random_decision();
      end
      @(posedge clk);
      #1;
      check(dout === held_dout, {name, ": dout held while busy"});
      check(dvalid === 1'b0, {name, ": dvalid low once the reset cycle has ended"});
      check(busy === 1'b1 && done === 1'b0 && int_rst === 1'b0, {name, ": busy"});
      check(inv === (chopped && j >= half), $sformatf("%s: inv %b in busy cycle %0d", name, inv, j));
      #(BS_DELAY - 1.0);
      bs = vector_bits[index][j];
    end

    @(posedge clk);
    #1;
    check(done === 1'b1 && busy === 1'b0 && int_rst === 1'b0, {name, ": done after its cycles"});
    check(inv === 1'b0, {name, ": inv falls with done"});
    check(inv_rises == rises_before + chopped && inv_falls == falls_before + chopped,
          $sformatf("%s: %0d inv rises and %0d falls", name, inv_rises - rises_before, inv_falls - falls_before));
    check(dvalid === 1'b1, {name, ": dvalid with done"});
    check(dout === 21'(vector_dout[index]),
          $sformatf("%s: dout %0d, expected %0d", name, dout, vector_dout[index]));
    #(BS_DELAY - 1.0);
    bs = random_decision();
    held_dout   = dout;
    held_dvalid = 1'b1;
  endtask

  // SEQUENCES
  initial begin
    string path;

    $timeformat(-6, 3, " us", 0);
    if (!$value$plusargs("vectors=%s", path))
      path = "tests/cases/decoder_vectors.txt";
    read_vectors(path);

    // Reset at power-up, with start asserted and BS and chop unknown
    start = 1'b1;
    #1;
    rstn = 1'b0;
    #1;
    reset_unknown += outputs_unknown();
    check({int_rst, busy, done, inv, dvalid} === 5'b00000 && dout === '0, "reset acts before the first clock edge");
    repeat (3) @(posedge clk);
    #1;
    reset_unknown += outputs_unknown();
    check({int_rst, busy, done, inv, dvalid} === 5'b00000 && dout === '0, "outputs low in reset");
    @(negedge clk);
    start = 1'b0;
    rstn  = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check({int_rst, busy, done, inv, dvalid} === 5'b00000 && dout === '0, "outputs low while idle after reset, BS and chop unknown");

    // Every vector, back to back, lengths and modes taking turns
    for (int index = 0; index < vector_count; index++)
      convert(index, index % 3);

    // Reset in the second half of a chopped conversion acts at once
    @(negedge clk);
    start = 1'b1;
    len   = 2'd1;
    chop  = 1'b1;
    decide(random_decision());
    start = 1'b0;
    repeat (150) decide(random_decision());
    #(PERIOD / 4.0);
    check(inv === 1'b1 && busy === 1'b1, "second half under way before the reset");
    rstn = 1'b0;
    #1;
    reset_unknown += outputs_unknown();
    check({int_rst, busy, done, inv, dvalid} === 5'b00000 && dout === '0, "asynchronous reset clears a conversion");
    repeat (2) decide(random_decision());
    @(negedge clk);
    rstn = 1'b1;
    repeat (3) decide(random_decision());
    #1;
    check({int_rst, busy, done, inv, dvalid} === 5'b00000 && dout === '0, "no word after a reset without start");
    held_dout   = '0;
    held_dvalid = 1'b0;
    for (int index = 0; index < 4 && index < vector_count; index++)
      convert(index, 1);

    check(vector_count > 0, "vectors converted");
    $display("%0d vectors converted", vector_count);
    $display("failures = %0d", failed);
    $display("reset_unknown = %0d", reset_unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #(PERIOD * 200000);
    $fatal(1, "watchdog: sequence never completed");
  end

endmodule

`default_nettype wire

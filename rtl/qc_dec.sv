// Incremental decoder of the second-order loop: DOUT = sum over the N decisions of (N - j + 1) d[j], or D1 - D2 when chopped.
`default_nettype none

module qc_dec (
  input  logic               clk,
  input  logic               rstn,
  input  logic               int_rst,
  input  logic               busy,
  input  logic               inv,
  input  logic [9:0]         remaining,    // from the sequencer: M - 1 - j while decision j of a half is on bs
  input  logic               final_cycle,  // from the sequencer: the current busy cycle ends the conversion
  input  logic               bs,
  output logic signed [20:0] dout,
  output logic               dvalid
);

  logic signed [20:0] sum;   // weighted decisions so far
  logic signed [20:0] term;
  logic        [10:0] weight;

  // WEIGHT OF THE DECISION ON BS
  // BS carries decision j through busy cycle j and changes only after the next rising
  // edge, once p2d has fallen, so the edge that ends the cycle takes it.
  assign weight = {1'b0, remaining} + 11'd2;
  assign term   = (bs ^ inv) ? $signed({10'd0, weight}) : -$signed({10'd0, weight});

  // ACCUMULATION
  // The second half of a chopped conversion enters negated, so the sum ends as D1 - D2.
  // Its reset cycle restarts the weights through remaining and leaves the sum, and the
  // decision on BS during that cycle is not taken.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      sum    <= '0;
      dout   <= '0;
      dvalid <= 1'b0;
    end else if (int_rst) begin
      if (!busy) begin
        sum    <= '0;
        dvalid <= 1'b0;
      end
    end else if (busy) begin
      sum <= sum + term;
      if (final_cycle) begin
        dout   <= sum + term;
        dvalid <= 1'b1;
      end
    end
  end

endmodule

`default_nettype wire

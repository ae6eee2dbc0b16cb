// Incremental decoder of the second-order loop: DOUT = sum over the N decisions of (N - j + 1) d[j].
`default_nettype none

module qc_dec (
  input  logic               clk,
  input  logic               rstn,
  input  logic               int_rst,
  input  logic               busy,
  input  logic [9:0]         remaining,  // from the sequencer: N - 1 - j while decision j is on bs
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
  assign term   = bs ? $signed({10'd0, weight}) : -$signed({10'd0, weight});

  // ACCUMULATION
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      sum    <= '0;
      dout   <= '0;
      dvalid <= 1'b0;
    end else if (int_rst) begin
      sum    <= '0;
      dvalid <= 1'b0;
    end else if (busy) begin
      sum <= sum + term;
      if (remaining == '0) begin
        dout   <= sum + term;
        dvalid <= 1'b1;
      end
    end
  end

endmodule

`default_nettype wire

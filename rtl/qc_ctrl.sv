// Conversion sequencer: one integrator-reset cycle, N busy cycles, then done until the next start.
`default_nettype none

module qc_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,
  input  logic [1:0] len,
  output logic       int_rst,
  output logic       busy,
  output logic       done,
  output logic [9:0] remaining   // busy cycles left after the current one
);

  logic [9:0] last_cycle;  // N - 1 for the requested length

  // LENGTH DECODE
  always_comb begin
    case (len)
      2'd0:    last_cycle = 10'd95;
      2'd1:    last_cycle = 10'd255;
      2'd2:    last_cycle = 10'd511;
      default: last_cycle = 10'd1023;
    endcase
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      int_rst   <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      remaining <= '0;
    end else if (int_rst) begin
      int_rst <= 1'b0;
      busy    <= 1'b1;
    end else if (busy) begin
      if (remaining == '0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        remaining <= remaining - 10'd1;
      end
    end else if (start) begin
      int_rst   <= 1'b1;
      done      <= 1'b0;
      remaining <= last_cycle;
    end
  end

endmodule

`default_nettype wire

// Conversion sequencer: a reset cycle and N busy cycles, or, chopped, two halves of N/2 each after its own reset cycle.
`default_nettype none

module qc_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,
  input  logic [1:0] len,
  input  logic       chop,
  output logic       int_rst,
  output logic       busy,
  output logic       done,
  output logic       inv,          // element driven in the opposite sense
  output logic [9:0] remaining,    // busy cycles left in this half after the current one
  output logic       final_cycle   // the current busy cycle ends the conversion
);

  logic [1:0] length_code;  // LEN as sampled with START
  logic       chopped;      // CHOP as sampled with START

  // LENGTH DECODE
  // N - 1 for the whole conversion, N/2 - 1 for each half of a chopped one.
  function automatic logic [9:0] last_cycle(input logic [1:0] code, input logic half);
    case (code)
      2'd0:    return half ? 10'd47  : 10'd95;
      2'd1:    return half ? 10'd127 : 10'd255;
      2'd2:    return half ? 10'd255 : 10'd511;
      default: return half ? 10'd511 : 10'd1023;
    endcase
  endfunction

  // SEQUENCE
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      int_rst     <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      inv         <= 1'b0;
      chopped     <= 1'b0;
      length_code <= '0;
      remaining   <= '0;
    end else if (int_rst) begin
      int_rst <= 1'b0;
      busy    <= 1'b1;
    end else if (busy) begin
      if (remaining != '0) begin
        remaining <= remaining - 10'd1;
      end else if (chopped && !inv) begin
        // Half-way reset. BUSY stays high through it, since it also keeps OTA1's bias
        // filter in, and INV moves here so that the plates take it inside the reset cycle.
        int_rst   <= 1'b1;
        inv       <= 1'b1;
        remaining <= last_cycle(length_code, 1'b1);
      end else begin
        busy <= 1'b0;
        done <= 1'b1;
        inv  <= 1'b0;
      end
    end else if (start) begin
      int_rst     <= 1'b1;
      done        <= 1'b0;
      chopped     <= chop;
      length_code <= len;
      remaining   <= last_cycle(len, chop);
    end
  end

  assign final_cycle = busy && !int_rst && remaining == '0 && (!chopped || inv);

endmodule

`default_nettype wire

// Logic of the macro: the conversion sequencer and the loop's decoder.
`default_nettype none

module qc_logic (
  input  logic               clk,
  input  logic               rstn,
  input  logic               start,
  input  logic [1:0]         len,
  input  logic               chop,
  input  logic               bs,
  output logic               int_rst,
  output logic               busy,
  output logic               done,
  output logic               inv,
  output logic signed [20:0] dout,
  output logic               dvalid
);

  logic [9:0] remaining;
  logic       final_cycle;

  qc_ctrl sequencer (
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

  qc_dec decoder (
    .clk         (clk),
    .rstn        (rstn),
    .int_rst     (int_rst),
    .busy        (busy),
    .inv         (inv),
    .remaining   (remaining),
    .final_cycle (final_cycle),
    .bs          (bs),
    .dout        (dout),
    .dvalid      (dvalid)
  );

endmodule

`default_nettype wire

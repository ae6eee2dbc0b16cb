// Logic of the macro: the conversion sequencer and the loop's decoder.
`default_nettype none

module qc_logic (
  input  logic               clk,
  input  logic               rstn,
  input  logic               start,
  input  logic [1:0]         len,
  input  logic               bs,
  output logic               int_rst,
  output logic               busy,
  output logic               done,
  output logic signed [20:0] dout,
  output logic               dvalid
);

  logic [9:0] remaining;

  qc_ctrl sequencer (
    .clk       (clk),
    .rstn      (rstn),
    .start     (start),
    .len       (len),
    .int_rst   (int_rst),
    .busy      (busy),
    .done      (done),
    .remaining (remaining)
  );

  qc_dec decoder (
    .clk       (clk),
    .rstn      (rstn),
    .int_rst   (int_rst),
    .busy      (busy),
    .remaining (remaining),
    .bs        (bs),
    .dout      (dout),
    .dvalid    (dvalid)
  );

endmodule

`default_nettype wire

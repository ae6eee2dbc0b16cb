// Logic of the macro with one input and one output vector, for ngspice's d_cosim through Icarus.
`timescale 1ns / 1ps
`default_nettype none

// The Icarus shim maps the first d_cosim bit to the vector's MSB, so the
// ngspice instance lists its nodes in the order of these concatenations.
module qc_logic_cosim (
  input  logic [6:0]  pins_in,   // clk rstn start len1 len0 chop bs
  output logic [25:0] pins_out   // int_rst busy done inv dvalid dout[20:0]
);

  logic               int_rst;
  logic               busy;
  logic               done;
  logic               inv;
  logic               dvalid;
  logic signed [20:0] dout;

  qc_logic logic_top (
    .clk     (pins_in[6]),
    .rstn    (pins_in[5]),
    .start   (pins_in[4]),
    .len     (pins_in[3:2]),
    .chop    (pins_in[1]),
    .bs      (pins_in[0]),
    .int_rst (int_rst),
    .busy    (busy),
    .done    (done),
    .inv     (inv),
    .dout    (dout),
    .dvalid  (dvalid)
  );

  assign pins_out = {int_rst, busy, done, inv, dvalid, dout};

endmodule

`default_nettype wire

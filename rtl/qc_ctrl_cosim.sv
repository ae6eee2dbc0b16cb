// Sequencer with one input and one output vector, for ngspice's d_cosim through Icarus.
`timescale 1ns / 1ps
`default_nettype none

// The Icarus shim maps the first d_cosim bit to the vector's MSB, so the
// ngspice instance lists its nodes in the order of these concatenations.
module qc_ctrl_cosim (
  input  logic [4:0] pins_in,   // clk rstn start len1 len0
  output logic [2:0] pins_out   // int_rst busy done
);

  logic int_rst;
  logic busy;
  logic done;

  qc_ctrl sequencer (
    .clk     (pins_in[4]),
    .rstn    (pins_in[3]),
    .start   (pins_in[2]),
    .len     (pins_in[1:0]),
    .int_rst (int_rst),
    .busy    (busy),
    .done    (done),
    .remaining ()
  );

  assign pins_out = {int_rst, busy, done};

endmodule

`default_nettype wire

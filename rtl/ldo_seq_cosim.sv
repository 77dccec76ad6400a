// ============================================================================
// ldo_seq_cosim.sv  Sequencer wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim takes the first node of a vector as its most significant bit, and
// one vector each way keeps the node order independent of port order.
module ldo_seq_cosim (
  input  logic [3:0] inputs,   // clk, en, por_n, pgood
  output logic [5:0] outputs   // en_bias, en_amp, ilim0, ilim1, ilim2, ready
);

  logic       en_bias;
  logic       en_amp;
  logic [2:0] ilim;
  logic       ready;

  ldo_seq sequencer (
    .clk     (inputs[3]),
    .en      (inputs[2]),
    .por_n   (inputs[1]),
    .pgood   (inputs[0]),
    .en_bias (en_bias),
    .en_amp  (en_amp),
    .ilim    (ilim),
    .ready   (ready)
  );

  assign outputs = {en_bias, en_amp, ilim[0], ilim[1], ilim[2], ready};

endmodule

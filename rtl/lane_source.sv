// PRBS7 words into the 16:8 serialiser, as one block for co-simulation in ngspice.
`timescale 1ps/1ps
module lane_source (
  input  logic [1:0] in,   // {rst_n, clk2}
  output logic [7:0] out   // data[7:0]
);

  logic [15:0] word;
  logic        clk_word;

  prbs7_gen prbs (.clk(clk_word), .rst_n(in[1]), .word(word));
  ser16to8  serialiser (.clk2(in[0]), .rst_n(in[1]), .word(word), .data(out), .clk_word(clk_word));

endmodule

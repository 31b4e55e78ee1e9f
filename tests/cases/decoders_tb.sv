// Post selects of every deemph code and trim lines of every 8-bit code.
`timescale 1ps/1ps
module decoders_tb;

  logic [2:0]   deemph;
  logic [15:0]  ps;
  logic [7:0]   code;
  logic [149:0] units;

  post_select post (.deemph, .ps);
  thermometer #(.CODE_BITS(8), .UNITS(150)) trim (.code, .units);

  initial begin
    for (int d = 0; d < 8; d++) begin
      deemph = 3'(d);
      #1 $display("post %0d %b", d, ps);
    end
    for (int c = 0; c < 256; c++) begin
      code = 8'(c);
      #1 $display("trim %0d %b", c, units);
    end
    $display("end of lines");
    $finish;
  end

endmodule

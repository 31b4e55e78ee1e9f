// Prints the serialiser's byte on every 2 GHz clock after reset.
`timescale 1ps/1ps
module tb_lane_source;

  logic [1:0] in;
  logic [7:0] out;

  lane_source dut (.in(in), .out(out));

  initial begin
    in = 2'b00;
    #1100 in[1] = 1'b1;
  end

  always #250 in[0] = ~in[0];

  // sample in the middle of each clock period
  initial begin
    #1375;
    repeat (64) begin
      $display("%b", out);
      #500;
    end
    $finish;
  end

endmodule

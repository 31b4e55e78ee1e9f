// zcal_ctrl on the zcal bench's word clock and reset, with a comparator that steers each search to a given code.
`timescale 1ps/1ps
module zcal_edges_tb #(
  parameter int CMP_DIV = 2
);

  logic        clk, rst_n, cmp_out;
  logic [31:0] out0, out1, out2, out3, out4, out5, out6, out7, out8, out9, out10;
  int          first, second;

  initial begin
    if (!$value$plusargs("first=%d", first)) first = 40;
    if (!$value$plusargs("second=%d", second)) second = 40;
    clk = 1'b0;
    rst_n = 1'b0;
    #500;
    forever begin
      clk = 1'b1;
      #500 clk = 1'b0;
      #500;
    end
  end

  initial begin
    #2520 rst_n = 1'b1;
  end

  zcal_ctrl #(.CMP_DIV(CMP_DIV)) ctrl (
    .in({rst_n, clk, cmp_out}), .out0, .out1, .out2, .out3, .out4, .out5, .out6, .out7, .out8, .out9, .out10
  );

  // A code above the target is too strong.
  assign cmp_out = (ctrl.ctrl.search_code > (out0[0] ? second : first)) ^ out0[0];

  // CHANGES OF THE LINES AFTER RESET
  always @(posedge out0[3]) if (rst_n) $display("rise %0d", $time);
  always @(negedge out0[3]) if (rst_n) $display("change %0d", $time);
  always @(out0[2:0] or out1 or out2 or out3 or out4 or out5 or out6 or out7 or out8 or out9 or out10)
    if (rst_n) $display("change %0d", $time);

  always @(posedge out0[4]) begin
    $display("ended %0d", $time);
    $finish;
  end

endmodule

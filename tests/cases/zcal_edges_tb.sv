// zcal_ctrl on the zcal bench's word clock and reset, with a comparator that steers each search to a given code.
`timescale 1ps/1ps
module zcal_edges_tb #(
  parameter int CMP_DIV = 2,
  parameter int FIRST_EDGE_PS = 500,
  parameter int CLOCK_PS      = 1000,
  parameter int LAG_PS        = 20,
  parameter int PACE_PS       = 10,
  parameter int PACE_SPAN_PS  = 300,
  parameter int REGEN_PACE_PS = 5,
  parameter int REGEN_FROM_PS = 30,
  parameter int REGEN_TO_PS   = 150
);

  logic        clk, rst_n, cmp_out;
  logic [31:0] out00, out01, out02, out03, out04, out05, out06, out07, out08, out09, out10;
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

  zcal_ctrl #(
    .CMP_DIV(CMP_DIV), .FIRST_EDGE_PS(FIRST_EDGE_PS), .CLOCK_PS(CLOCK_PS), .LAG_PS(LAG_PS), .PACE_PS(PACE_PS),
    .PACE_SPAN_PS(PACE_SPAN_PS), .REGEN_PACE_PS(REGEN_PACE_PS), .REGEN_FROM_PS(REGEN_FROM_PS),
    .REGEN_TO_PS(REGEN_TO_PS)
  ) ctrl (
    .in({rst_n, clk, cmp_out}), .out00, .out01, .out02, .out03, .out04, .out05, .out06, .out07, .out08, .out09,
    .out10
  );

  // A code above the target is too strong.
  assign cmp_out = (ctrl.ctrl.search_code > (out00[0] ? second : first)) ^ out00[0];

  // CHANGES OF THE LINES AFTER RESET
  always @(posedge out00[3]) if (rst_n) $display("rise %0d", $time);
  always @(negedge out00[3]) if (rst_n) $display("change %0d", $time);
  always @(out00[2:0] or out01 or out02 or out03 or out04 or out05 or out06 or out07 or out08 or out09 or out10)
    if (rst_n) $display("change %0d", $time);

  always @(out00[5]) if (rst_n) $display("pace %0t", $time);

  always @(posedge out00[4]) begin
    $display("ended %0d", $time);
    $finish;
  end

endmodule

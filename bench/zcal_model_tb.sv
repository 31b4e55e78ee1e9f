// dhape_ctrl calibrating the model's zcal at one comparator offset, with the report lines of the co-simulated bench.
`timescale 1ps/1fs
module zcal_model_tb #(
  parameter int CMP_DIV = 2,
  parameter int STOP_PS = 118000
);

  logic        clk, rst_n, cmp_out;
  logic [31:0] out00, out01, out02, out03, out04, out05, out06, out07, out08, out09, out10;
  real         rref_a, rref_b;

  // WORD CLOCK AND RESET
  // The same edges as the co-simulated bench: rising at 0.5 ns and every 1 ns after, reset released at 2.5 ns.
  initial begin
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
    #(STOP_PS - 2520) $finish;
  end

  // LOGIC
  zcal_ctrl #(.CMP_DIV(CMP_DIV)) ctrl (
    .in({rst_n, clk, cmp_out}), .out00, .out01, .out02, .out03, .out04, .out05, .out06, .out07, .out08, .out09,
    .out10
  );

  // BRIDGE AND COMPARATOR
  zcal bridge (
    .cal_pu({out05[21:0], out04, out03, out02, out01}), .cal_pd({out10[21:0], out09, out08, out07, out06}),
    .cal_en(out00[2]), .cal_leg(out00[1]), .cal_swap(out00[0]), .cmp_clk(out00[3]), .cmp_out, .rref_a, .rref_b
  );

endmodule

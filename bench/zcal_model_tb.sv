// dhape_ctrl calibrating the model's zcal at one comparator offset, with the report lines of the co-simulated bench.
`timescale 1ps/1fs
module zcal_model_tb #(
  parameter int CMP_DIV = 2,
  parameter int STOP_PS = 118000
);

  logic        clk, rst_n, cmp_out;
  logic [31:0] out0, out1, out2, out3, out4, out5, out6, out7, out8;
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
    .in({rst_n, clk, cmp_out}), .out0, .out1, .out2, .out3, .out4, .out5, .out6, .out7, .out8
  );

  // BRIDGE AND COMPARATOR
  zcal bridge (
    .cal_pu({out4, out3, out2, out1}), .cal_pd({out8, out7, out6, out5}), .cal_en(out0[2]),
    .cal_leg(out0[1]), .cal_swap(out0[0]), .cmp_clk(out0[3]), .cmp_out, .rref_a, .rref_b
  );

endmodule

// Calibration bridge and comparator of lane_model with both replicas at one code, one decision a case.
`timescale 1ps/1fs
module model_zcal_tb;

  logic clk, rst_n, cmp_out, cmp_clk, cal_en, cal_leg, cal_swap;
  logic [149:0] cal_pu, cal_pd;
  logic [15:0] rx_word;
  logic rx_valid, margin_valid;
  logic [7:0] rx_margin;

  lane_model dut (
    .clk(clk), .rst_n(rst_n), .word(16'h0000), .rx_word(rx_word), .rx_valid(rx_valid), .rx_margin(rx_margin),
    .margin_valid(margin_valid), .cmp_out(cmp_out), .cmp_clk(cmp_clk), .cal_en(cal_en), .cal_leg(cal_leg),
    .cal_swap(cal_swap), .cal_pu(cal_pu), .cal_pd(cal_pd), .ps(16'h0000), .pu('0), .pd('0), .w0e('0),
    .w1e('0), .w2e('0), .lane_en(1'b0)
  );

  function automatic logic [149:0] thermometer(input int code);
    return (150'd1 << code) - 150'd1;
  endfunction

  task automatic decide(input string name, input int up, input int down, input bit leg, input bit swap);
    logic high;
    cal_pu = thermometer(up);
    cal_pd = thermometer(down);
    cal_leg = leg;
    cal_swap = swap;
    #1000;
    cmp_clk = 1'b1;
    #2000;
    high = cmp_out;
    cmp_clk = 1'b0;
    #1;
    $display("case %s %b %b", name, high, cmp_out);
  endtask

  initial begin
    rst_n = 1'b0;
    cmp_clk = 1'b0;
    cal_en = 1'b1;
    decide("up_weak", 30, 30, 1'b0, 1'b0);
    decide("up_strong", 60, 60, 1'b0, 1'b0);
    decide("up_weak_swapped", 30, 30, 1'b0, 1'b1);
    decide("up_strong_swapped", 60, 60, 1'b0, 1'b1);
    decide("down_weak", 30, 30, 1'b1, 1'b0);
    decide("down_strong", 60, 60, 1'b1, 1'b0);
    decide("down_weak_swapped", 30, 30, 1'b1, 1'b1);
    decide("down_strong_swapped", 60, 60, 1'b1, 1'b1);
    decide("up_balance_minus", 41, 41, 1'b0, 1'b0);
    decide("up_balance_plus", 43, 43, 1'b0, 1'b0);
    decide("up_top", 150, 150, 1'b0, 1'b0);
    decide("down_top", 150, 150, 1'b1, 1'b0);
    cal_en = 1'b0;
    decide("disabled", 60, 60, 1'b0, 1'b0);
    $finish;
  end

endmodule

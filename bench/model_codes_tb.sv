// Lane model with codes set directly and PRBS7 words, reporting the receiver's figures.
`timescale 1ps/1fs
module model_codes_tb;

  logic clk, rst_n;
  logic [15:0] word, rx_word;
  logic rx_valid, margin_valid, cmp_out;
  logic [7:0] rx_margin;
  logic [15:0] ps;
  logic [149:0] pu, pd;
  logic [6:0] w0e;
  logic [2:0] w1e, w2e;
  int zp, zn, deemph, w0, w1, w2, settle, words, margins, margin_sum;

  // CODE LINES
  // from the decoders of dhape_ctrl, so the bench holds no copy of the decode
  logic [7:0] zp_code, zn_code;
  logic [2:0] deemph_code, w0_code;
  logic [1:0] w1_code, w2_code;
  post_select post (.deemph(deemph_code), .ps(ps));
  thermometer #(.CODE_BITS(8), .UNITS(150)) pull_up (.code(zp_code), .units(pu));
  thermometer #(.CODE_BITS(8), .UNITS(150)) pull_down (.code(zn_code), .units(pd));
  thermometer #(.CODE_BITS(3), .UNITS(7)) weight_zero (.code(w0_code), .units(w0e));
  thermometer #(.CODE_BITS(2), .UNITS(3)) weight_one (.code(w1_code), .units(w1e));
  thermometer #(.CODE_BITS(2), .UNITS(3)) weight_two (.code(w2_code), .units(w2e));

  initial begin
    if (!$value$plusargs("zp=%d", zp)) zp = 42;
    if (!$value$plusargs("zn=%d", zn)) zn = 42;
    if (!$value$plusargs("deemph=%d", deemph)) deemph = 5;
    if (!$value$plusargs("w0=%d", w0)) w0 = 0;
    if (!$value$plusargs("w1=%d", w1)) w1 = 0;
    if (!$value$plusargs("w2=%d", w2)) w2 = 0;
    if (!$value$plusargs("settle=%d", settle)) settle = 64;
    if (!$value$plusargs("words=%d", words)) words = 64;
    zp_code = 8'(zp);
    zn_code = 8'(zn);
    deemph_code = 3'(deemph);
    w0_code = 3'(w0);
    w1_code = 2'(w1);
    w2_code = 2'(w2);
  end

  lane_model dut (
    .clk(clk), .rst_n(rst_n), .word(word), .rx_word(rx_word), .rx_valid(rx_valid), .rx_margin(rx_margin),
    .margin_valid(margin_valid), .cmp_out(cmp_out), .cmp_clk(1'b0), .cal_en(1'b0), .cal_leg(1'b0),
    .cal_swap(1'b0), .cal_pu('0), .cal_pd('0), .ps(ps), .pu(pu), .pd(pd), .w0e(w0e), .w1e(w1e), .w2e(w2e),
    .lane_en(1'b1)
  );

  prbs7_gen source (.clk(clk), .rst_n(rst_n), .word(word));

  // MARGINS
  always @(posedge clk) if (margin_valid) begin
    margins++;
    margin_sum += rx_margin;
  end

  // RUN
  initial begin
    margins = 0;
    margin_sum = 0;
    rst_n = 1'b0;
    #2000;
    rst_n = 1'b1;
    repeat (settle) @(posedge clk);
    margins = 0;
    margin_sum = 0;
    dut.receiver.figures_begin();
    repeat (words) @(posedge clk);
    dut.receiver.figures_end();
    dut.link.flush();
    $display("eye_width_ui = %.6f", dut.receiver.figure_width);
    $display("eye_height_mv = %.4f", 1e3 * dut.receiver.figure_height);
    $display("ddj_pp_ps = %.4f", dut.receiver.figure_pp);
    $display("bits = %0d", dut.receiver.figure_bits);
    $display("errors = %0d", dut.receiver.figure_errors);
    $display("window_start_s = %.6e", 1e-12 * dut.receiver.figure_start);
    $display("window_stop_s = %.6e", 1e-12 * dut.receiver.figure_stop);
    $display("margins = %0d", margins);
    $display("margin_mean = %.3f", margins ? 1.0 * margin_sum / margins : 0.0);
    $finish;
  end

endmodule

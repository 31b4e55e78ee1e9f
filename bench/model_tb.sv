// Model bench: dhape_ctrl on lane_model through calibration, training, run, idle and wake.
`timescale 1ps/1fs
module model_tb;

  localparam int STATE_TRAIN = 3, STATE_RUN = 4, STATE_IDLE = 5, STATE_ERROR = 6;
  localparam int CLEAN_WORDS = 64;    // error-free words in sync that end a wake
  localparam int WAKE_LIMIT = 1000;   // word clocks a wake may take before the bench gives up

  logic         clk, rst_n;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]   paddr = 4'd0;
  logic [15:0]  pwdata = '0, prdata, word, rx_word;
  logic         rx_valid, margin_valid, cmp_out, cmp_clk, cal_en, cal_leg, cal_swap, lane_en;
  logic [7:0]   rx_margin;
  logic [149:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;
  int deemph, settle, figure_words, idle_words, limit, cycle, written_at;

  dhape_ctrl logic_block (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .word, .rx_word, .rx_valid,
    .rx_margin, .margin_valid, .bc_in (1'b1), .cmp_out, .cmp_clk, .cal_en, .cal_leg, .cal_swap, .cal_pu,
    .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  lane_model dut (
    .clk, .rst_n, .word, .rx_word, .rx_valid, .rx_margin, .margin_valid, .cmp_out, .cmp_clk, .cal_en,
    .cal_leg, .cal_swap, .cal_pu, .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  always @(posedge clk) cycle++;

  // REGISTER PORT
  // A write takes effect at the clk edge after the access phase is set up.
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    #1 written_at = cycle;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    paddr = address;
    #1;
    data = prdata;
  endtask

  task automatic finish_with(input string reason);
    $display("bench_failure = 1");
    $display("bench failed: %s", reason);
    $display("end of run");
    $finish;
  endtask

  // TRAINING LOG
  always @(posedge clk)
    if (margin_valid && logic_block.state == STATE_TRAIN)
      $display("train w0 %0d w1 %0d w2 %0d margin %0d", $countones(w0e), $countones(w1e), $countones(w2e), rx_margin);

  // SEQUENCE
  initial begin
    logic [15:0] status, codes, weights;
    int start_cycle, clean_since, clean, wake;
    bit cal_only;
    if (!$value$plusargs("deemph=%d", deemph)) finish_with("no +deemph");
    if (!$value$plusargs("settle=%d", settle)) settle = 32;
    if (!$value$plusargs("figure_words=%d", figure_words)) figure_words = 160;
    if (!$value$plusargs("idle_words=%d", idle_words)) idle_words = 64;
    if (!$value$plusargs("limit=%d", limit)) limit = 3000;
    cal_only = $test$plusargs("cal_only");
    cycle = 0;

    rst_n = 1'b0;
    #2000;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // calibration and training
    write_reg(4'd1, 16'(deemph));
    write_reg(4'd0, 16'b01011);  // prbs_en, start, enable
    start_cycle = cycle;
    read_reg(4'd4, status);
    while (status[2:0] != STATE_RUN && status[2:0] != STATE_ERROR && cycle - start_cycle < limit
           && !(cal_only && status[3])) begin
      @(negedge clk);
      read_reg(4'd4, status);
    end
    read_reg(4'd3, codes);
    read_reg(4'd2, weights);
    $display("state = %0d", status[2:0]);
    $display("cal_done = %0d", status[3]);
    $display("cal_error = %0d", status[4]);
    $display("train_done = %0d", status[5]);
    $display("timeout = %0d", status[6]);
    $display("zp = %0d", codes[7:0]);
    $display("zn = %0d", codes[15:8]);
    $display("setup_cycles = %0d", cycle - start_cycle);
    if (cal_only) begin
      if (!status[3]) finish_with("calibration did not finish");
      $display("end of run");
      $finish;
    end
    if (status[2:0] != STATE_RUN) finish_with("the sequencer did not reach RUN");
    $display("w0 = %0d", weights[2:0]);
    $display("w1 = %0d", weights[4:3]);
    $display("w2 = %0d", weights[6:5]);
    read_reg(4'd1, codes);
    $display("deemph = %0d", codes[2:0]);

    // far-end eye at the trained codes
    repeat (settle) @(posedge clk);
    dut.receiver.figures_begin();
    repeat (figure_words) @(posedge clk);
    dut.receiver.figures_end();
    dut.link.flush();
    $display("eye_width_ui = %.6f", dut.receiver.figure_width);
    $display("eye_height_mv = %.4f", 1e3 * dut.receiver.figure_height);
    $display("ddj_pp_ps = %.4f", dut.receiver.figure_pp);
    $display("bits = %0d", dut.receiver.figure_bits);
    $display("errors = %0d", dut.receiver.figure_errors);
    $display("window_start_s = %.9e", 1e-12 * dut.receiver.figure_start);
    $display("window_stop_s = %.9e", 1e-12 * dut.receiver.figure_stop);
    read_reg(4'd4, status);
    $display("checker_in_sync = %0d", status[7]);
    $display("checker_errors = %0d", status[15:8]);

    // idle and wake, counted from the clk edge of the write that ends IDLE
    write_reg(4'd0, 16'b01101);  // prbs_en, idle, enable
    repeat (idle_words) @(posedge clk);
    @(negedge clk);
    read_reg(4'd4, status);
    if (status[2:0] != STATE_IDLE) finish_with("IDLE not entered");
    $display("idle_lane_en = %0d", lane_en);
    write_reg(4'd0, 16'b01001);  // prbs_en, enable
    start_cycle = written_at;
    clean = 0;
    clean_since = -1;
    wake = -1;
    while (wake < 0 && cycle - start_cycle < WAKE_LIMIT) begin
      @(negedge clk);
      read_reg(4'd4, status);
      if (status[7] && status[15:8] == 0) begin
        if (clean == 0) clean_since = cycle;
        clean++;
        if (clean >= CLEAN_WORDS) wake = clean_since - start_cycle;
      end else clean = 0;
    end
    $display("wake_cycles = %0d", wake < 0 ? WAKE_LIMIT : wake);
    $display("end of run");
    $finish;
  end

endmodule

// Search bench: dhape_ctrl on lane_model, searching deemph and the weights on the far end's reports.
`timescale 1ps/1fs
module model_search_tb;

  localparam int STATE_RUN = 4, STATE_ERROR = 6, STATE_SEARCH = 7;
  localparam int WINDOW_WORDS = 96;   // W, one far-end report
  localparam int SETTLE_WORDS = 104;  // W + S, so the first report read is wholly on the kept codes

  logic         clk, rst_n;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]   paddr = 4'd0;
  logic [15:0]  pwdata = '0, prdata, word, rx_word;
  logic         rx_valid, margin_valid, cmp_out, cmp_clk, cal_en, cal_leg, cal_swap, lane_en, bc_line;
  logic [7:0]   rx_margin;
  logic [149:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;
  int deemph, search, limit, reports, cycle, search_cycles;

  dhape_ctrl logic_block (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .word, .rx_word, .rx_valid,
    .rx_margin, .margin_valid, .bc_in(bc_line), .cmp_out, .cmp_clk, .cal_en, .cal_leg, .cal_swap, .cal_pu,
    .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  lane_model dut (
    .clk, .rst_n, .word, .rx_word, .rx_valid, .rx_margin, .margin_valid, .bc_out(bc_line), .cmp_out, .cmp_clk,
    .cal_en, .cal_leg, .cal_swap, .cal_pu, .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  always @(posedge clk) begin
    cycle++;
    if (logic_block.state == STATE_SEARCH) search_cycles++;
  end

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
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

  // CODE LOG
  // the driver's own lines, so the log shows what the far end was sent
  always @(ps or w0e or w1e or w2e)
    if (rst_n === 1'b1 && lane_en === 1'b1)
      $display("codes cycle %0d deemph %0d w0 %0d w1 %0d w2 %0d", cycle, $countones(ps), $countones(w0e),
               $countones(w1e), $countones(w2e));

  // REPORT LOG
  // each report as the far end's framer latches it
  always @(posedge clk)
    if (rst_n === 1'b1 && logic_block.state == STATE_SEARCH && dut.far_end.position == WINDOW_WORDS - 1)
      $display("report cycle %0d valid %0d margin %0d", cycle, dut.receiver.report_valid, dut.receiver.report_margin);

  // SEQUENCE
  initial begin
    logic [15:0] status, state_codes, weights, bc_status, codes;
    int start_cycle, sum, valid, n;
    if (!$value$plusargs("deemph=%d", deemph)) finish_with("no +deemph");
    if (!$value$plusargs("search=%d", search)) finish_with("no +search");
    if (!$value$plusargs("limit=%d", limit)) finish_with("no +limit");
    if (!$value$plusargs("reports=%d", reports)) reports = 4;
    cycle = 0;
    search_cycles = 0;

    rst_n = 1'b0;
    #2000;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // calibration, then the search or training
    write_reg(4'd1, 16'(deemph));
    write_reg(4'd0, search ? 16'b101011 : 16'b001011);  // search, prbs_en, start, enable
    start_cycle = cycle;
    read_reg(4'd4, status);
    while (status[2:0] != STATE_RUN && status[2:0] != STATE_ERROR && cycle - start_cycle < limit) begin
      @(negedge clk);
      read_reg(4'd4, status);
    end
    read_reg(4'd1, codes);
    read_reg(4'd2, weights);
    read_reg(4'd3, state_codes);
    read_reg(4'd5, bc_status);
    $display("state = %0d", status[2:0]);
    $display("cal_done = %0d", status[3]);
    $display("train_done = %0d", status[5]);
    $display("timeout = %0d", status[6]);
    $display("bc_timeout = %0d", bc_status[0]);
    $display("found_valid = %0d", bc_status[1]);
    $display("bc_frame_errors = %0d", bc_status[15:8]);
    $display("zp = %0d", state_codes[7:0]);
    $display("zn = %0d", state_codes[15:8]);
    $display("register_deemph = %0d", codes[2:0]);
    $display("found_deemph = %0d", codes[6:4]);
    $display("w0 = %0d", weights[2:0]);
    $display("w1 = %0d", weights[4:3]);
    $display("w2 = %0d", weights[6:5]);
    $display("setup_cycles = %0d", cycle - start_cycle);
    $display("search_cycles = %0d", search_cycles);
    if (status[2:0] != STATE_RUN) begin
      $display("end of run");
      $finish;
    end

    // MARGIN OF THE CODES IN USE
    // The receiver's own report, the figure that the far end frames, read once a window.
    $display("driver_deemph = %0d", $countones(ps));
    $display("driver_w0 = %0d", $countones(w0e));
    $display("driver_w1 = %0d", $countones(w1e));
    $display("driver_w2 = %0d", $countones(w2e));
    repeat (SETTLE_WORDS) @(posedge clk);
    sum = 0;
    valid = 0;
    for (n = 0; n < reports; n++) begin
      repeat (WINDOW_WORDS) @(posedge clk);
      #1;
      $display("margin report %0d valid %0d margin %0d", n, dut.receiver.report_valid, dut.receiver.report_margin);
      if (dut.receiver.report_valid) begin
        valid++;
        sum += dut.receiver.report_margin;
      end
    end
    $display("margin_reports = %0d", reports);
    $display("margin_reports_valid = %0d", valid);
    if (valid == reports) $display("margin_mean = %.4f", 1.0 * sum / reports);
    $display("end of run");
    $finish;
  end

endmodule

// Both loops of dhape_ctrl closed around the real-number lane model.
`timescale 1ps/1ps
module logic_tb;

  localparam int CMP_DIV     = 8;
  localparam int HALF        = CMP_DIV / 2;
  localparam int K           = 56;
  localparam int N           = 150;
  localparam int FIRST_TRIAL = 128;

  localparam logic [3:0] CTRL = 4'd0, DEEMPH = 4'd1, WEIGHT = 4'd2, ZCODE = 4'd3, STATUS = 4'd4;
  localparam logic [15:0] ENABLE = 16'h01, START = 16'h02, IDLE_BIT = 16'h04, PRBS = 16'h08;
  localparam int S_CAL_UP = 1, S_CAL_DOWN = 2, S_TRAIN = 3, S_RUN = 4, S_IDLE = 5, S_ERROR = 6;
  localparam int REGISTER_DEEMPH = 5;  // de-emphasis code of the link budget for this channel

  // LOGIC AND MODEL
  logic         clk, rst_n;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]   paddr = STATUS;
  logic [15:0]  pwdata = '0, prdata;
  logic [15:0]  word, rx_word;
  logic         rx_valid, margin_valid, model_margin_valid;
  logic [7:0]   rx_margin;
  logic         cmp_out, cmp_clk, cal_en, cal_leg, cal_swap, lane_en;
  logic [N-1:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;
  bit           receiver_silent = 0;

  assign margin_valid = model_margin_valid && !receiver_silent;

  dhape_ctrl #(.CMP_DIV(CMP_DIV), .K(K)) dut (.*, .bc_in (1'b1));

  lane_model model (
    .clk, .rst_n, .word, .rx_word, .rx_valid, .rx_margin, .margin_valid (model_margin_valid), .cmp_out,
    .cmp_clk, .cal_en, .cal_leg, .cal_swap, .cal_pu, .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    $display("check %s %s: %s", ok ? "pass" : "fail", name, detail);
    if (!ok) failures++;
  endtask

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = STATUS;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    paddr = address;
    #1 data = prdata;
    paddr = STATUS;
  endtask

  function automatic int ones(input logic [N-1:0] lines);
    int count = 0;
    for (int u = 0; u < N; u++) begin
      if (lines[u] !== 1'b0 && lines[u] !== 1'b1) return -1;
      if (lines[u]) begin
        if (count != u) return -1;
        count++;
      end
    end
    return count;
  endfunction

  function automatic bit near(input int code, input int right);
    return code >= right - 1 && code <= right + 1;
  endfunction

  function automatic int isqrt(input int value);
    int root = int'($floor($sqrt(real'(value))));
    while (root * root > value) root--;
    while ((root + 1) * (root + 1) <= value) root++;
    return root;
  endfunction

  // geometric mean of the midpoints c + 1/2, in half units
  function automatic int kept(input int first, input int second);
    return ((isqrt((2 * (K + first) + 1) * (2 * (K + second) + 1)) + 1) >> 1) - K;
  endfunction

  function automatic int unknown_outputs();
    int count = 0;
    count += $isunknown(prdata);   count += $isunknown(word);     count += $isunknown(cmp_clk);
    count += $isunknown(cal_en);   count += $isunknown(cal_leg);  count += $isunknown(cal_swap);
    count += $isunknown(cal_pu);   count += $isunknown(cal_pd);   count += $isunknown(ps);
    count += $isunknown(pu);       count += $isunknown(pd);       count += $isunknown(w0e);
    count += $isunknown(w1e);      count += $isunknown(w2e);      count += $isunknown(lane_en);
    return count;
  endfunction

  // SEARCH WATCH
  // The decision that the logic reads is cmp_out just before the clk edge that lowers cmp_clk. The
  // search is replayed from those decisions, because trials above N show only N units.
  int   result[2][2] = '{'{-1, -1}, '{-1, -1}};
  int   steps[2][2];
  int   trial[2][2];
  int   code_seen, leg_seen, swap_seen, last_leg = -1, last_swap = -1;
  int   wrong_lines = 0;
  logic decision_seen;
  time  last_change = 0, last_rise = 0, last_fall = 0;
  int   short_settle = 0, bad_high = 0, short_low = 0, unknown_reads = 0;

  always @(cal_pu or cal_pd or cal_swap or cal_leg) last_change = $time;

  always @(posedge cmp_clk) begin
    if ($time - last_change < HALF * 1000) short_settle++;
    if (last_fall != 0 && $time - last_fall < HALF * 1000) short_low++;
    last_rise = $time;
  end

  always @(posedge clk) begin
    if (cmp_clk) begin
      decision_seen = cmp_out;
      leg_seen      = cal_leg;
      swap_seen     = cal_swap;
      code_seen     = cal_pu === cal_pd ? ones(cal_pu) : -1;
    end
  end

  // the step from unknown at time zero is not a comparator cycle
  always @(negedge cmp_clk) begin
    int leg, swap, step;
    if (last_rise != 0) begin
      if ($time - last_rise != HALF * 1000) bad_high++;
      last_fall = $time;
      leg  = leg_seen;
      swap = swap_seen;
      if ($isunknown(decision_seen)) unknown_reads++;
      if (leg != last_leg || swap != last_swap || steps[leg][swap] == 8) begin
        steps[leg][swap] = 0;
        trial[leg][swap] = FIRST_TRIAL;
      end
      last_leg  = leg;
      last_swap = swap;
      if (code_seen != (trial[leg][swap] > N ? N : trial[leg][swap])) wrong_lines++;
      step = FIRST_TRIAL >> steps[leg][swap];
      if (decision_seen ^ swap) trial[leg][swap] -= step;
      if (step > 1) trial[leg][swap] += step / 2;
      steps[leg][swap]++;
      if (steps[leg][swap] == 8) result[leg][swap] = trial[leg][swap];
    end
  end

  // CASES
  task automatic start_and_wait(input int limit, output logic [15:0] status);
    // The word clock comes from ser16to8, which holds it while rst_n is low, so the reset is timed. rst_n
    // starts unknown, so that its step to low is the edge that the asynchronous reset of dhape_ctrl needs.
    rst_n = 1'b0;
    #2000;
    $display("figure reset_unknown_outputs = %0d", unknown_outputs());
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    write_reg(DEEMPH, 16'(REGISTER_DEEMPH));
    write_reg(CTRL, ENABLE | START | PRBS);
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(negedge clk);
      #1 if (prdata[2:0] == S_RUN || prdata[2:0] == S_ERROR) break;
    end
    read_reg(STATUS, status);
  endtask

  task automatic search_checks();
    check(short_settle == 0 && bad_high == 0 && short_low == 0, "comparator_clock",
          $sformatf("%0d short settles, %0d high phases not %0d clocks, %0d low phases under %0d clocks",
                    short_settle, bad_high, HALF, short_low, HALF));
    check(unknown_reads == 0, "comparator_read_edge",
          $sformatf("%0d decisions unknown on the edge that lowers cmp_clk", unknown_reads));
    check(wrong_lines == 0, "trial_lines",
          $sformatf("%0d trials whose replica lines differ from min(trial, N) on either replica", wrong_lines));
  endtask

  task automatic normal_case();
    logic [15:0] status, zcode, weights, zcode_idle, weights_idle;
    logic [328:0] lines_run;
    int cycles, words;

    start_and_wait(4000, status);
    read_reg(ZCODE, zcode);
    read_reg(WEIGHT, weights);
    search_checks();
    check(status[2:0] == S_RUN && status[3] && status[5] && !status[4] && !status[6], "calibrated_and_trained",
          $sformatf("STATUS %h, zp %0d zn %0d, w0 %0d w1 %0d w2 %0d", status, zcode[7:0], zcode[15:8],
                    weights[2:0], weights[4:3], weights[6:5]));
    check(zcode[7:0] == 8'(kept(result[0][0], result[0][1])) && zcode[15:8] == 8'(kept(result[1][0], result[1][1])),
          "kept_codes", $sformatf("pull-up searches %0d, %0d kept %0d; pull-down searches %0d, %0d kept %0d",
                                  result[0][0], result[0][1], zcode[7:0], result[1][0], result[1][1], zcode[15:8]));
    $display("figure zp = %0d", zcode[7:0]);
    $display("figure zn = %0d", zcode[15:8]);

    // error-free words in RUN
    repeat (200) @(negedge clk);
    read_reg(STATUS, status);
    check(status[7] && status[15:8] == 0, "run_error_free", $sformatf("in sync %b, %0d errored words", status[7],
                                                                      status[15:8]));

    // IDLE keeps every code
    lines_run = {ps, pu, pd, w0e, w1e, w2e};
    write_reg(CTRL, ENABLE | PRBS | IDLE_BIT);
    repeat (50) @(negedge clk);
    read_reg(STATUS, status);
    read_reg(ZCODE, zcode_idle);
    read_reg(WEIGHT, weights_idle);
    check(status[2:0] == S_IDLE && !lane_en && !status[7] && zcode_idle == zcode && weights_idle == weights &&
          {ps, pu, pd, w0e, w1e, w2e} == lines_run, "idle_keeps_codes",
          $sformatf("state %0d lane_en %b sync %b ZCODE %h WEIGHT %h", status[2:0], lane_en, status[7], zcode_idle,
                    weights_idle));

    // wake from the register write that ends IDLE
    fork
      write_reg(CTRL, ENABLE | PRBS);
      begin
        do @(posedge clk); while (!(psel && penable && pwrite));
        #1 cycles = 0;
        do begin
          @(posedge clk);
          #1 cycles++;
        end while (!prdata[7] && cycles < 500);
      end
    join
    $display("figure wake_cycles = %0d", cycles);
    words = 0;
    repeat (256) begin
      @(posedge clk);
      if (rx_valid) words++;
    end
    read_reg(STATUS, status);
    check(status[2:0] == S_RUN && status[7] && status[15:8] == 0 && words > 128 && cycles <= 64, "wake",
          $sformatf("in sync %0d word clocks after the write, then %0d errored words in %0d", cycles, status[15:8],
                    words));
    check(!cal_en && status[3] && status[5] && {ps, pu, pd, w0e, w1e, w2e} == lines_run, "wake_keeps_codes",
          "no calibration or training on wake, code lines unchanged");
  endtask

  task automatic failing_calibration_case(input string name);
    logic [15:0] status;
    start_and_wait(4000, status);
    search_checks();
    // a reference out of reach pins the first search above the top code
    check(status[2:0] == S_ERROR && status[4] && !status[6] && (name != "rref_low_error" || result[0][0] >= N), name,
          $sformatf("state %0d cal_error %b timeout %b, searches %0d, %0d and %0d, %0d", status[2:0], status[4],
                    status[6], result[0][0], result[0][1], result[1][0], result[1][1]));
    if (name == "rref_low_error") $display("figure cal_failure_flagged = %0d", status[2:0] == S_ERROR && status[4]);
  endtask

  task automatic code_112_case();
    logic [15:0] status, zcode;
    start_and_wait(4000, status);
    read_reg(ZCODE, zcode);
    search_checks();
    check((result[0][0] == 112 || result[0][1] == 112 || result[1][0] == 112 || result[1][1] == 112) &&
          status[2:0] == S_RUN &&
          !status[4] && !status[6], "code_112_valid",
          $sformatf("searches %0d, %0d and %0d, %0d kept %0d, %0d: state %0d cal_error %b", result[0][0],
                    result[0][1], result[1][0], result[1][1], zcode[7:0], zcode[15:8], status[2:0], status[4]));
  endtask

  task automatic offset_case();
    logic [15:0] status, zcode;
    int right_zp, right_zn;
    if (!$value$plusargs("right_zp=%d", right_zp) || !$value$plusargs("right_zn=%d", right_zn)) begin
      $display("FATAL: the offset case needs +right_zp and +right_zn");
      $fatal(1);
    end
    start_and_wait(4000, status);
    read_reg(ZCODE, zcode);
    search_checks();
    check((result[0][0] - right_zp) * (result[0][1] - right_zp) <= 0 &&
          (result[1][0] - right_zn) * (result[1][1] - right_zn) <= 0 && result[0][0] != result[0][1],
          "swap_decision_inverted", $sformatf("searches %0d, %0d about %0d and %0d, %0d about %0d", result[0][0],
                                              result[0][1], right_zp, result[1][0], result[1][1], right_zn));
    check(status[2:0] == S_RUN && near(zcode[7:0], right_zp) && near(zcode[15:8], right_zn),
          "offset_cancelled", $sformatf("kept %0d, %0d against %0d, %0d without offset", zcode[7:0], zcode[15:8],
                                        right_zp, right_zn));
  endtask

  task automatic silent_receiver_case();
    logic [15:0] status;
    receiver_silent = 1;
    start_and_wait(4000, status);
    check(status[2:0] == S_ERROR && status[6] && status[3] && !status[5], "train_timeout",
          $sformatf("state %0d timeout %b cal_done %b train_done %b", status[2:0], status[6], status[3], status[5]));
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) begin
      $display("FATAL: no +case");
      $fatal(1);
    end
    if (name == "normal")        normal_case();
    else if (name == "rref_low") failing_calibration_case("rref_low_error");
    else if (name == "stuck")    failing_calibration_case("comparator_stuck_rail");
    else if (name == "code_112") code_112_case();
    else if (name == "offset")   offset_case();
    else if (name == "silent")   silent_receiver_case();
    else begin
      $display("FATAL: unknown case %s", name);
      $fatal(1);
    end
    $display("end of run");
    $finish;
  end

endmodule

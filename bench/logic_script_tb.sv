// Scripted comparator, receiver and word loop around dhape_ctrl.
`timescale 1ps/1ps
module logic_script_tb;

  parameter int K           = 56;
  parameter int CMP_DIV     = 8;
  parameter int CAL_TIMEOUT = 256;

  localparam int N             = 150;
  localparam int FIRST_TRIAL   = 128;
  localparam int MID_CODE      = N / 2;
  localparam int PERIOD        = 1000;
  localparam int HALF          = CMP_DIV / 2;
  localparam int TRAIN_TIMEOUT = 512;
  localparam bit SHORT_CAL = CAL_TIMEOUT < 2 * 8 * CMP_DIV;  // a build whose calibration must time out

  localparam logic [3:0] CTRL = 4'd0, DEEMPH = 4'd1, WEIGHT = 4'd2, ZCODE = 4'd3, STATUS = 4'd4;
  localparam logic [15:0] ENABLE = 16'h01, START = 16'h02, IDLE_BIT = 16'h04, PRBS = 16'h08, FORCE = 16'h10;
  localparam int S_RESET = 0, S_CAL_UP = 1, S_CAL_DOWN = 2, S_TRAIN = 3, S_RUN = 4, S_IDLE = 5, S_ERROR = 6;

  // DUT
  logic         clk = 1'b0, rst_n;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]   paddr = '0;
  logic [15:0]  pwdata = '0, prdata;
  logic [15:0]  word, rx_word;
  logic         rx_valid = 1'b0, margin_valid = 1'b0;
  logic [7:0]   rx_margin;
  logic         cmp_out;
  logic         cmp_clk, cal_en, cal_leg, cal_swap, lane_en;
  logic [N-1:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;

  dhape_ctrl #(.CMP_DIV(CMP_DIV), .K(K), .CAL_TIMEOUT(CAL_TIMEOUT), .TRAIN_TIMEOUT(TRAIN_TIMEOUT)) dut (.*, .bc_in (1'b1));

  always #(PERIOD / 2) clk = ~clk;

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
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    paddr = address;
    #1 data = prdata;
  endtask

  function automatic int status_state(input logic [15:0] status);
    return int'(status[2:0]);
  endfunction

  task automatic wait_state(input int state, input int limit, output bit reached);
    logic [15:0] status;
    reached = 0;
    paddr = STATUS;
    repeat (limit) begin
      @(negedge clk);
      #1 if (status_state(prdata) == state) begin reached = 1; return; end
    end
  endtask

  // Ones of a thermometer line, or -1 when the line is not a thermometer.
  function automatic int ones(input logic [N-1:0] lines, input int width);
    int count = 0;
    for (int u = 0; u < width; u++) begin
      if (lines[u] !== 1'b0 && lines[u] !== 1'b1) return -1;
      if (lines[u]) begin
        if (count != u) return -1;
        count++;
      end
    end
    return count;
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

  function automatic int clamped(input int code);
    return code > N ? N : code;
  endfunction

  // SCRIPTED COMPARATOR
  // The decision is held while cmp_clk is high and unknown while it is low, so a read on any other
  // edge than the falling one turns the code unknown. The bench replays each search from the decisions
  // it gives, so it knows every trial code, the result and the lines each trial must show.
  typedef enum {NORMAL, STUCK_LOW, STUCK_HIGH} comparator_t;
  comparator_t comparator = NORMAL;
  real centre[2];          // code where each leg meets its target, 0 pull-up, 1 pull-down
  real offset;             // input offset in codes
  bit by_trial = 0;        // decide on the trial code instead of the lines, as noise could at the top
  logic decision;
  int evaluations[2][2];
  int trial[2][2];         // code of the next trial by leg and swap
  int result[2][2];        // search result by leg and swap
  int replicas_apart;      // evaluations where the two replicas show different codes
  int last_leg = -1, last_swap = -1;
  time last_change = 0, last_rise = 0, last_fall = 0;
  int short_settle = 0, bad_high = 0, short_low = 0, unread = 0;
  int wrong_lines = 0, clamped_trials = 0;

  always @(cal_pu or cal_pd or cal_swap or cal_leg) last_change = $time;

  always @(posedge cmp_clk) begin
    int leg, swap, code, step;
    real difference;
    if ($time - last_change < HALF * PERIOD) short_settle++;
    if (last_fall != 0 && $time - last_fall < HALF * PERIOD) short_low++;
    last_rise = $time;
    leg  = cal_leg;
    swap = cal_swap;
    code = ones(leg ? cal_pd : cal_pu, N);
    if (leg != last_leg || swap != last_swap || evaluations[leg][swap] == 8) begin
      evaluations[leg][swap] = 0;
      trial[leg][swap] = FIRST_TRIAL;
    end
    if (ones(leg ? cal_pu : cal_pd, N) != code) replicas_apart++;
    if (code != clamped(trial[leg][swap])) wrong_lines++;
    if (trial[leg][swap] > N) clamped_trials++;
    last_leg  = leg;
    last_swap = swap;
    difference = real'(by_trial ? trial[leg][swap] : code) - centre[leg];
    case (comparator)
      STUCK_LOW:  decision = 1'b0;
      STUCK_HIGH: decision = 1'b1;
      default:    decision = ((swap ? -difference : difference) + offset) > 0.0;
    endcase
    cmp_out <= decision;

    // a trial too strong clears its bit, and the next bit down is tried
    step = FIRST_TRIAL >> evaluations[leg][swap];
    if (decision ^ swap) trial[leg][swap] -= step;
    if (step > 1) trial[leg][swap] += step / 2;
    evaluations[leg][swap]++;
    if (evaluations[leg][swap] == 8) result[leg][swap] = trial[leg][swap];
  end

  always @(negedge cmp_clk) begin
    if ($time - last_rise != HALF * PERIOD) bad_high++;
    last_fall = $time;
    if (comparator == NORMAL) cmp_out <= 1'bx;
  end

  always @(comparator) begin
    if (comparator == STUCK_LOW) cmp_out = 1'b0;
    if (comparator == STUCK_HIGH) cmp_out = 1'b1;
  end

  function automatic void clear_searches();
    for (int leg = 0; leg < 2; leg++)
      for (int swap = 0; swap < 2; swap++) begin
        result[leg][swap] = -1;
        evaluations[leg][swap] = 0;
      end
    replicas_apart = 0;
    last_leg = -1;
    short_settle = 0; bad_high = 0; short_low = 0;
    wrong_lines = 0; clamped_trials = 0;
    last_fall = 0;
  endfunction

  // SCRIPTED RECEIVER
  // A margin reports the window before last, so the first margin after a weight change is stale.
  // w0 and w2 share one tail here, so w0's best code moves once w2 is set.
  bit receiver_on = 1'b0;
  bit log_weights = 1'b0;
  int window_count = 0;
  int previous_weights = 0, current_weights = 0;
  int weights_seen[0:63];  // each new weight set at a window start, w0 + 8 w1 + 32 w2
  int seen_count = 0;

  function automatic int margin_of(input int weights);
    int m0[11] = '{10, 20, 30, 50, 50, 40, 30, 20, 10, 5, 0};
    int m1[4] = '{0, 7, 7, 3};
    int m2[4] = '{0, 30, 35, 36};
    return 100 + m0[weights % 8 + weights / 32] + m1[(weights / 8) % 4] + m2[weights / 32];
  endfunction

  always @(negedge clk) begin
    margin_valid <= 1'b0;
    if (receiver_on && lane_en) begin
      if (window_count == 0) begin
        previous_weights = current_weights;
        current_weights  = ones(N'(w0e), 7) + 8 * ones(N'(w1e), 3) + 32 * ones(N'(w2e), 3);
        if (log_weights && seen_count < 64 && (seen_count == 0 || weights_seen[seen_count - 1] != current_weights)) begin
          weights_seen[seen_count] = current_weights;
          seen_count++;
        end
      end
      if (window_count == 7) begin
        margin_valid <= 1'b1;
        rx_margin    <= 8'(margin_of(previous_weights));
      end
      window_count = (window_count + 1) % 8;
    end else begin
      window_count = 0;
    end
  end

  // SCRIPTED WORD LOOP
  // rx_word is the PRBS7 at a bit offset, or the transmitted word after a delay, with errors injected on request.
  typedef enum {SILENT, PRBS_SOURCE, ZERO_WORDS, LOOP} link_t;
  link_t link = SILENT;
  logic [6:0] rx_lfsr = 7'h35;
  int inject = 0;
  int loop_delay = 6;
  logic [15:0] sent[$];

  always @(negedge clk) begin
    logic [15:0] bits;
    rx_valid <= 1'b0;
    sent.push_back(lane_en ? word : 16'h0);
    if (sent.size() > loop_delay) void'(sent.pop_front());
    case (link)
      PRBS_SOURCE: begin
        for (int i = 0; i < 16; i++) begin
          bits[i] = rx_lfsr[6] ^ rx_lfsr[5];
          rx_lfsr = {rx_lfsr[5:0], bits[i]};
        end
        if (inject > 0) begin
          bits[3] = ~bits[3];
          inject--;
        end
        rx_word  <= bits;
        rx_valid <= 1'b1;
      end
      ZERO_WORDS: begin
        rx_word  <= '0;
        rx_valid <= 1'b1;
      end
      LOOP: begin
        rx_word  <= sent[0];
        rx_valid <= 1'b1;
      end
      default: rx_word <= 16'hx;
    endcase
  end

  // OUTPUT WATCH
  function automatic int unknown_outputs();
    int count = 0;
    count += $isunknown(prdata);   count += $isunknown(word);     count += $isunknown(cmp_clk);
    count += $isunknown(cal_en);   count += $isunknown(cal_leg);  count += $isunknown(cal_swap);
    count += $isunknown(cal_pu);   count += $isunknown(cal_pd);   count += $isunknown(ps);
    count += $isunknown(pu);       count += $isunknown(pd);       count += $isunknown(w0e);
    count += $isunknown(w1e);      count += $isunknown(w2e);      count += $isunknown(lane_en);
    return count;
  endfunction

  // CASES
  task automatic reset_dut();
    rst_n = 1'b0;
    receiver_on = 0;
    link = SILENT;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  task automatic reset_test();
    int worst = 0, now;
    rst_n = 1'b0;
    cmp_out = 1'bx;
    link = SILENT;
    #1 worst = unknown_outputs();
    repeat (4) begin
      @(negedge clk);
      now = unknown_outputs();
      if (now > worst) worst = now;
    end
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(negedge clk);
      paddr = 4'(cycle % 8);
      #1 now = unknown_outputs();
      if (now > worst) worst = now;
    end
    $display("figure reset_unknown_outputs = %0d", worst);
    check(worst == 0, "reset", $sformatf("%0d outputs unknown with rst_n low and for 40 clocks after", worst));

    // asynchronous assertion in the middle of a calibration
    centre = '{40.3, 40.3};
    offset = 0.0;
    comparator = NORMAL;
    write_reg(CTRL, ENABLE | START);
    repeat (30) @(negedge clk);
    #300 rst_n = 1'b0;
    #1 check(!cal_en && !lane_en && !cmp_clk && cal_pu == 0 && ones(pu, N) == MID_CODE && word == 0,
             "reset_asynchronous", $sformatf("cal_en=%b lane_en=%b cmp_clk=%b before the next clock edge",
                                             cal_en, lane_en, cmp_clk));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  task automatic register_test();
    logic [15:0] value;
    reset_dut();
    read_reg(CTRL, value);   check(value == 16'h0000, "register_reset_ctrl", $sformatf("CTRL %h", value));
    read_reg(DEEMPH, value); check(value == 16'h0000, "register_reset_deemph", $sformatf("DEEMPH %h", value));
    read_reg(WEIGHT, value); check(value == 16'h0000, "register_reset_weight", $sformatf("WEIGHT %h", value));
    read_reg(ZCODE, value);  check(value == {8'(MID_CODE), 8'(MID_CODE)}, "register_reset_zcode", $sformatf("ZCODE %h", value));
    read_reg(STATUS, value); check(value == 16'h0000, "register_reset_status", $sformatf("STATUS %h", value));

    write_reg(DEEMPH, 16'hfffd);
    read_reg(DEEMPH, value); check(value == 16'h0005, "register_deemph", $sformatf("DEEMPH %h after writing fffd", value));
    write_reg(WEIGHT, 16'hff00 | {9'd0, 2'd3, 2'd1, 3'd6});
    read_reg(WEIGHT, value); check(value == {9'd0, 2'd3, 2'd1, 3'd6}, "register_weight", $sformatf("WEIGHT %h", value));
    check(w0e == 7'b0111111 && w1e == 3'b001 && w2e == 3'b111, "register_weight_lines",
          $sformatf("w0e %b w1e %b w2e %b", w0e, w1e, w2e));
    write_reg(ZCODE, {8'd200, 8'd149});
    read_reg(ZCODE, value); check(value == {8'd200, 8'd149}, "register_zcode_top", $sformatf("ZCODE %h", value));
    check(ones(pu, N) == 149 && ones(pd, N) == N, "register_trim_lines_top",
          $sformatf("pu %0d units, pd %0d units, codes above N enable every unit", ones(pu, N), ones(pd, N)));
    write_reg(ZCODE, {8'd140, 8'd17});
    read_reg(ZCODE, value); check(value == {8'd140, 8'd17}, "register_zcode", $sformatf("ZCODE %h", value));
    check(ones(pu, N) == 17 && ones(pd, N) == 140, "register_trim_lines",
          $sformatf("pu %0d units, pd %0d units", ones(pu, N), ones(pd, N)));
    write_reg(STATUS, 16'hffff);
    read_reg(STATUS, value); check(value == 16'h0000, "register_status_read_only", $sformatf("STATUS %h", value));

    // a write needs psel, penable and pwrite together
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = DEEMPH; pwdata = 16'd2;
    repeat (2) @(negedge clk);
    psel = 1'b0; penable = 1'b1;
    repeat (2) @(negedge clk);
    psel = 1'b1; pwrite = 1'b0;
    repeat (2) @(negedge clk);
    psel = 1'b0; penable = 1'b0;
    read_reg(DEEMPH, value); check(value == 16'h0005, "register_write_strobe", $sformatf("DEEMPH %h after partial strobes", value));

    // read data follows paddr without psel
    @(negedge clk);
    paddr = ZCODE;
    #1 value = prdata;
    paddr = DEEMPH;
    #1 check(value == {8'd140, 8'd17} && prdata == 16'h0005, "register_read_combinational",
             $sformatf("ZCODE %h then DEEMPH %h in one clock", value, prdata));

    // start clears itself
    write_reg(CTRL, PRBS | FORCE | START | ENABLE);
    read_reg(CTRL, value); check(value == (PRBS | FORCE | ENABLE), "register_start_self_clearing", $sformatf("CTRL %h", value));
    read_reg(STATUS, value);
    check(status_state(value) == S_RUN && lane_en && !cal_en, "force_codes_run",
          $sformatf("state %0d lane_en %b cal_en %b", status_state(value), lane_en, cal_en));
    check(ones(pu, N) == 17 && ones(pd, N) == 140 && w0e == 7'b0111111 && ps == 16'b0110000110000100,
          "force_codes_lines", $sformatf("pu %0d pd %0d w0e %b ps %b", ones(pu, N), ones(pd, N), w0e, ps));
    write_reg(CTRL, PRBS);
    read_reg(STATUS, value);
    check(status_state(value) == S_RESET && !lane_en, "enable_low_resets", $sformatf("state %0d", status_state(value)));
  endtask

  task automatic calibrate(input real up, input real down, input real input_offset,
                           output int final_state, output logic [15:0] status);
    bit reached;
    reset_dut();
    clear_searches();
    centre = '{up, down};
    offset = input_offset;
    write_reg(CTRL, ENABLE | START);
    paddr = STATUS;
    for (int cycle = 0; cycle < 700; cycle++) begin
      @(negedge clk);
      #1 if (status_state(prdata) == S_TRAIN || status_state(prdata) == S_ERROR) break;
    end
    read_reg(STATUS, status);
    final_state = status_state(status);
  endtask

  task automatic search_pair(input int first, input int second, input string name);
    int final_state;
    logic [15:0] status, zcode;
    calibrate(real'(first + second) / 2.0 + 0.25, real'(first + second) / 2.0 + 0.25,
              real'(second - first) / 2.0, final_state, status);
    read_reg(ZCODE, zcode);
    check(result[0][0] == first && result[0][1] == second && result[1][0] == first && result[1][1] == second,
          {name, "_searches"}, $sformatf("pull-up %0d, %0d and pull-down %0d, %0d", result[0][0], result[0][1],
                                        result[1][0], result[1][1]));
    check(final_state == S_TRAIN && zcode[7:0] == 8'(kept(first, second)) && zcode[15:8] == 8'(kept(first, second)),
          name, $sformatf("K=%0d kept zp %0d zn %0d (midpoint geometric %0d, arithmetic %0d)", K, zcode[7:0],
                          zcode[15:8], kept(first, second), (first + second + 1) / 2));
  endtask

  task automatic calibration_test();
    int final_state;
    logic [15:0] status, zcode;

    // search timing and the normal case
    calibrate(41.7, 46.2, 2.6, final_state, status);
    read_reg(ZCODE, zcode);
    check(final_state == S_TRAIN && status[3] && !status[4], "calibration_done",
          $sformatf("state %0d, STATUS %h", final_state, status));
    check(zcode[7:0] == 8'(kept(result[0][0], result[0][1])) && zcode[15:8] == 8'(kept(result[1][0], result[1][1])),
          "calibration_kept_codes", $sformatf("searches %0d, %0d and %0d, %0d kept zp %0d zn %0d",
          result[0][0], result[0][1], result[1][0], result[1][1], zcode[7:0], zcode[15:8]));
    check(result[0][0] < 42 && result[0][1] > 41 && result[1][0] < 46 && result[1][1] > 46, "swap_decision_inverted",
          $sformatf("offset searches straddle 41.7 and 46.2: %0d, %0d and %0d, %0d",
                    result[0][0], result[0][1], result[1][0], result[1][1]));
    check(replicas_apart == 0, "calibration_replicas",
          $sformatf("%0d evaluations with the other replica off the trial code", replicas_apart));
    check(wrong_lines == 0, "trial_lines", $sformatf("%0d trials whose lines differ from the trial code", wrong_lines));
    check(short_settle == 0 && bad_high == 0 && short_low == 0, "comparator_clock",
          $sformatf("%0d short settles, %0d high phases not %0d clocks, %0d short low phases",
                    short_settle, bad_high, HALF, short_low));
    check(!$isunknown({pu, pd, cal_pu, cal_pd}), "comparator_read_edge", "no code line unknown after the searches");

    // kept code by the geometric mean of the midpoints
    // isqrt(175 * 255) = 211 at K = 67 and isqrt(153 * 233) = 188 at K = 56, where the arithmetic mean is 40
    search_pair(20, 60, "swap_pair_20_60");
    read_reg(ZCODE, zcode);
    check((K == 67 && zcode == {8'd39, 8'd39}) || (K == 56 && zcode == {8'd38, 8'd38}), "swap_pair_20_60_known",
          $sformatf("K=%0d kept zp %0d zn %0d, known answer 39 at K=67 and 38 at K=56", K, zcode[7:0], zcode[15:8]));
    search_pair(33, 47, "swap_pair_33_47");

    // rail codes
    calibrate(170.0, 40.0, 0.0, final_state, status);
    check(final_state == S_ERROR && status[4] && !status[6] && result[0][0] == 255, "rail_top_error",
          $sformatf("reference out of reach: search %0d, state %0d, cal_error %b, timeout %b", result[0][0],
                    final_state, status[4], status[6]));
    check(!cal_en && !lane_en && !cmp_clk, "error_quiet", $sformatf("cal_en %b lane_en %b cmp_clk %b", cal_en, lane_en, cmp_clk));
    check(wrong_lines == 0 && clamped_trials == 7, "trial_clamped_to_top",
          $sformatf("%0d trials above N, %0d of all trials not on min(trial, N) units", clamped_trials, wrong_lines));
    calibrate(-8.0, 40.0, 0.0, final_state, status);
    check(final_state == S_ERROR && status[4] && result[0][0] == 0, "rail_0_error",
          $sformatf("search %0d, state %0d, cal_error %b", result[0][0], final_state, status[4]));
    calibrate(40.0, 145.5, 9.0, final_state, status);
    check(final_state == S_ERROR && status[4] && result[1][0] == 136 && result[1][1] == 255, "rail_on_swapped_search",
          $sformatf("pull-down searches %0d, %0d: state %0d, cal_error %b", result[1][0], result[1][1], final_state, status[4]));

    // A noisy decision can read code N weak and the same lines strong at the trials above, so a search
    // can end exactly on N, which is a rail as well.
    by_trial = 1;
    calibrate(150.5, 40.0, 0.0, final_state, status);
    by_trial = 0;
    check(final_state == S_ERROR && status[4] && !status[6] && result[0][0] == N, "rail_on_top_code",
          $sformatf("search %0d: state %0d, cal_error %b, timeout %b", result[0][0], final_state, status[4], status[6]));
    calibrate(149.5, 40.0, 0.0, final_state, status);
    read_reg(ZCODE, zcode);
    check(final_state == S_TRAIN && !status[4] && result[0][0] == 149 && result[0][1] == 149 && zcode[7:0] == N,
          "code_149_valid", $sformatf("pull-up searches %0d, %0d kept %0d: state %0d, cal_error %b",
                                      result[0][0], result[0][1], zcode[7:0], final_state, status[4]));
    calibrate(109.0, 40.0, 3.5, final_state, status);
    read_reg(ZCODE, zcode);
    check(final_state == S_TRAIN && !status[4] && result[0][1] == 112 && zcode[7:0] == 8'(kept(105, 112)),
          "code_112_valid", $sformatf("pull-up searches %0d, %0d kept %0d: state %0d, cal_error %b",
                                      result[0][0], result[0][1], zcode[7:0], final_state, status[4]));

    // a comparator that never toggles pins the first search on a rail
    comparator = STUCK_HIGH;
    calibrate(40.0, 40.0, 0.0, final_state, status);
    check(final_state == S_ERROR && status[4] && !status[6], "comparator_stuck_high",
          $sformatf("state %0d, cal_error %b, timeout %b (rail code)", final_state, status[4], status[6]));
    comparator = STUCK_LOW;
    calibrate(40.0, 40.0, 0.0, final_state, status);
    check(final_state == S_ERROR && status[4] && !status[6], "comparator_stuck_low",
          $sformatf("state %0d, cal_error %b, timeout %b (rail code)", final_state, status[4], status[6]));
    comparator = NORMAL;

    // restart from ERROR
    centre = '{40.3, 40.3};
    offset = 0.0;
    write_reg(CTRL, ENABLE | START);
    read_reg(STATUS, status);
    check(status_state(status) == S_CAL_UP && !status[4], "restart_from_error",
          $sformatf("state %0d, cal_error %b", status_state(status), status[4]));
  endtask

  // Weight sets of the search in order: w0 alone, w1 and w2 at the first w0, then w0 again.
  function automatic string set_text(input int set);
    return $sformatf(" %0d%0d%0d", set % 8, (set / 8) % 4, set / 32);
  endfunction

  task automatic training_test();
    int final_state;
    logic [15:0] status, weights;
    int cycles = 0;
    int expected[0:24];
    string seen_text, expected_text;
    for (int code = 0; code < 8; code++) expected[code] = code;
    for (int code = 0; code < 4; code++) expected[8 + code] = 3 + 8 * code;
    for (int code = 0; code < 4; code++) expected[12 + code] = 3 + 8 + 32 * code;
    for (int code = 0; code < 8; code++) expected[16 + code] = code + 8 + 32;
    expected[24] = 2 + 8 + 32;
    calibrate(40.3, 40.3, 0.0, final_state, status);
    receiver_on = 1;
    log_weights = 1;
    seen_count = 0;
    paddr = STATUS;
    while (status_state(prdata) == S_TRAIN && cycles < 2000) begin
      @(negedge clk);
      #1 cycles++;
    end
    repeat (16) @(negedge clk);
    log_weights = 0;
    read_reg(STATUS, status);
    read_reg(WEIGHT, weights);
    check(status_state(status) == S_RUN && status[5] && lane_en, "training_done",
          $sformatf("state %0d, train_done %b after %0d clocks", status_state(status), status[5], cycles));
    check(weights == {9'd0, 2'd1, 2'd1, 3'd2}, "training_weights",
          $sformatf("w0 %0d w1 %0d w2 %0d, expected 2 1 1 (ties to the smaller code, first margin dropped)",
                    weights[2:0], weights[4:3], weights[6:5]));
    seen_text = "";
    expected_text = "";
    for (int k = 0; k < seen_count; k++) seen_text = {seen_text, set_text(weights_seen[k])};
    for (int k = 0; k < 25; k++) expected_text = {expected_text, set_text(expected[k])};
    check(seen_text == expected_text, "training_order",
          $sformatf("w0 w1 w2 tried:%s, expected:%s", seen_text, expected_text));

    // a receiver that never reports a margin
    calibrate(40.3, 40.3, 0.0, final_state, status);
    receiver_on = 0;
    cycles = 0;
    paddr = STATUS;
    while (status_state(prdata) == S_TRAIN && cycles < 2 * TRAIN_TIMEOUT) begin
      @(negedge clk);
      #1 cycles++;
    end
    read_reg(STATUS, status);
    check(status_state(status) == S_ERROR && status[6] && status[3] && !status[5] && cycles >= TRAIN_TIMEOUT,
          "train_timeout", $sformatf("state %0d timeout %b after %0d clocks in TRAIN", status_state(status), status[6], cycles));
  endtask

  task automatic checker_test();
    logic [15:0] status;
    logic [7:0]  errors_at_loss;
    bit          lost;
    reset_dut();
    write_reg(CTRL, ENABLE | START | FORCE | PRBS);
    link = PRBS_SOURCE;
    repeat (6) @(negedge clk);
    read_reg(STATUS, status);
    check(status[7] && status[15:8] == 0, "checker_sync", $sformatf("in sync %b, errors %0d", status[7], status[15:8]));
    inject = 1;
    repeat (4) @(negedge clk);
    inject = 3;
    repeat (8) @(negedge clk);
    read_reg(STATUS, status);
    check(status[7] && status[15:8] == 4, "checker_counts_errors",
          $sformatf("in sync %b, errors %0d after one and then three errored words", status[7], status[15:8]));
    inject = 4;
    lost = 0;
    paddr = STATUS;
    repeat (10) begin
      @(negedge clk);
      #1 if (!prdata[7] && !lost) begin
        lost = 1;
        errors_at_loss = prdata[15:8];
      end
    end
    check(lost && errors_at_loss == 8, "checker_loses_sync",
          $sformatf("sync lost %b with %0d errors after four errored words in a row", lost, errors_at_loss));
    read_reg(STATUS, status);
    check(status[7] && status[15:8] == 0, "checker_regains_sync", $sformatf("in sync %b, errors %0d", status[7], status[15:8]));
    link = ZERO_WORDS;
    repeat (8) @(negedge clk);
    read_reg(STATUS, status);
    check(!status[7], "checker_zero_words", $sformatf("in sync %b on all-zero words", status[7]));
  endtask

  task automatic idle_test();
    logic [15:0] status, zcode_run, zcode_idle;
    logic [328:0] lines_before;
    int cycles;
    reset_dut();
    write_reg(ZCODE, {8'd45, 8'd39});
    write_reg(WEIGHT, {9'd0, 2'd2, 2'd1, 3'd4});
    write_reg(DEEMPH, 16'd5);
    write_reg(CTRL, ENABLE | START | FORCE | PRBS);
    link = LOOP;
    repeat (20) @(negedge clk);
    read_reg(STATUS, status);
    check(status[7], "loop_sync", $sformatf("in sync %b through the scripted word loop", status[7]));
    lines_before = {ps, pu, pd, w0e, w1e, w2e};
    read_reg(ZCODE, zcode_run);
    write_reg(CTRL, ENABLE | FORCE | PRBS | IDLE_BIT);
    repeat (10) @(negedge clk);
    read_reg(STATUS, status);
    read_reg(ZCODE, zcode_idle);
    check(status_state(status) == S_IDLE && !lane_en && !status[7] && status[15:8] == 0, "idle_entered",
          $sformatf("state %0d lane_en %b sync %b errors %0d", status_state(status), lane_en, status[7], status[15:8]));
    check({ps, pu, pd, w0e, w1e, w2e} == lines_before && zcode_idle == zcode_run, "idle_keeps_codes",
          $sformatf("ZCODE %h in RUN, %h in IDLE", zcode_run, zcode_idle));

    // wake counted from the write that ends IDLE
    fork
      write_reg(CTRL, ENABLE | FORCE | PRBS);
      begin
        do @(posedge clk); while (!(psel && penable && pwrite));
        #1 cycles = 0;
        paddr = STATUS;
        do begin
          @(posedge clk);
          #1 cycles++;
        end while (!prdata[7] && cycles < 200);
      end
    join
    read_reg(STATUS, status);
    check(status_state(status) == S_RUN && lane_en && !cal_en && status[7] && cycles <= 64, "wake_loop",
          $sformatf("state %0d, in sync after %0d clocks on the scripted loop of %0d words", status_state(status),
                    cycles, loop_delay));
    check({ps, pu, pd, w0e, w1e, w2e} == lines_before, "wake_keeps_codes", "code lines unchanged through IDLE");
  endtask

  task automatic calibration_timeout_test();
    int final_state;
    logic [15:0] status;
    calibrate(40.3, 40.3, 0.0, final_state, status);
    check(final_state == S_ERROR && status[6] && !status[4], "cal_timeout",
          $sformatf("CAL_TIMEOUT %0d: state %0d, timeout %b, cal_error %b", CAL_TIMEOUT, final_state, status[6], status[4]));
  endtask

  initial begin
    if (SHORT_CAL) begin
      reset_test();
      calibration_timeout_test();
    end else begin
      reset_test();
      if (K == 56) register_test();
      calibration_test();
      if (K == 56) begin
        training_test();
        checker_test();
        idle_test();
      end
    end
    $display("figure script_failures = %0d", failures);
    $display("end of run");
    $finish;
  end

endmodule

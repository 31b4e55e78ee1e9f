// Scripted far end reporting margins over the back-channel to dhape_ctrl's SEARCH.
`timescale 1ps/1ps
module logic_search_tb;

  localparam int N            = 150;
  localparam int PERIOD       = 1000;
  localparam int WINDOW       = 96;
  localparam int FRAME_END    = 48;     // word clocks from a frame's latch to the end of its stop bit
  localparam int SETTLE       = 8;
  localparam int TIMEOUT      = 6 * WINDOW + FRAME_END + SETTLE;
  localparam int SEARCH_LIMIT = 19300;  // word clocks of the longest SEARCH on clean frames
  localparam int RECEIVER_DELAY = 3;    // word clocks from the end of a stop bit to the report at the logic
  localparam int LATENCY      = SETTLE - RECEIVER_DELAY;  // word clocks from the code lines to the far end

  localparam logic [3:0] CTRL = 4'd0, DEEMPH = 4'd1, WEIGHT = 4'd2, ZCODE = 4'd3, STATUS = 4'd4, BCSTAT = 4'd5;
  localparam logic [15:0] ENABLE = 16'h01, START = 16'h02, IDLE_BIT = 16'h04, PRBS = 16'h08, FORCE = 16'h10,
                          SEARCH_BIT = 16'h20;
  localparam int S_RUN = 4, S_IDLE = 5, S_ERROR = 6, S_SEARCH = 7;

  // DUT AND FAR END
  logic         clk = 1'b0, rst_n;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]   paddr = '0;
  logic [15:0]  pwdata = '0, prdata, word;
  logic         cmp_out = 1'b0, cmp_clk, cal_en, cal_leg, cal_swap, lane_en;
  logic [N-1:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;
  logic         bc_line, report_valid = 1'b0;
  logic [7:0]   report_margin = '0;

  dhape_ctrl dut (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .word,
    .rx_word (16'd0), .rx_valid (1'b0), .rx_margin (8'd0), .margin_valid (1'b0), .bc_in (bc_line), .cmp_out,
    .cmp_clk, .cal_en, .cal_leg, .cal_swap, .cal_pu, .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  bc_tx far_end (.clk, .rst_n, .report_valid, .report_margin, .bc_out (bc_line));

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
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = STATUS;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk);
    paddr = address;
    #1 data = prdata;
    paddr = STATUS;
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

  // SCRIPTED COMPARATOR
  // Both legs balance between codes 40 and 41, with no offset.
  always @(posedge cmp_clk) begin
    int code;
    code = ones(cal_leg ? cal_pd : cal_pu, N);
    cmp_out <= (cal_swap ? 40.3 - real'(code) : real'(code) - 40.3) > 0.0;
  end

  // CODE PAIRS
  // A pair packs deemph, w0, w1 and w2 as deemph * 128 + w0 * 16 + w1 * 4 + w2.
  function automatic int pair(input int deemph, input int w0, input int w1, input int w2);
    return deemph * 128 + w0 * 16 + w1 * 4 + w2;
  endfunction

  function automatic logic [15:0] weight_word(input int code);
    return 16'((code / 16) % 8 + ((code / 4) % 4) * 8 + (code % 4) * 32);
  endfunction

  function automatic string pair_text(input int code);
    if (code < 0) return "none";
    return $sformatf("%0d/%0d%0d%0d", code / 128, (code / 16) % 8, (code / 4) % 4, code % 4);
  endfunction

  // pair on the driver's code lines, or -1 when a line is unknown or not a thermometer
  function automatic int lines_pair();
    int deemph, w0, w1, w2;
    if ($isunknown(ps)) return -1;
    deemph = $countones(ps);
    w0 = ones(N'(w0e), 7);
    w1 = ones(N'(w1e), 3);
    w2 = ones(N'(w2e), 3);
    if (w0 < 0 || w1 < 0 || w2 < 0) return -1;
    return pair(deemph, w0, w1, w2);
  endfunction

  // MARGIN TABLES
  // Each table gives the far end's margin for a code pair. The weight shape is that of the TRAIN cases,
  // whose coordinate search ends on w0 2, w1 1, w2 1, and a code's shift moves its best w0.
  typedef enum {REGISTER_BEST, OTHER_BEST, NONE_BEST, RETUNE_TIES, TOP_BEST, NO_VALID} table_t;
  table_t margins = REGISTER_BEST;

  function automatic int shape(input int w0, input int w1, input int w2, input int shift);
    int m0[11] = '{10, 20, 30, 50, 50, 40, 30, 20, 10, 5, 0};
    int m1[4] = '{0, 7, 7, 3};
    int m2[4] = '{0, 30, 35, 36};
    int index = w0 + w2 + shift;
    return m0[index > 10 ? 10 : index] + m1[w1] + m2[w2];
  endfunction

  function automatic int margin_of(input int code);
    int register_base[8] = '{40, 50, 60, 70, 80, 100, 80, 60};
    int other_base[8] = '{40, 50, 60, 120, 80, 100, 80, 60};
    int top_base[8] = '{40, 50, 60, 70, 80, 100, 80, 120};
    int tie_w1[4] = '{0, 3, 7, 3};
    int deemph, w0, w1, w2, margin;
    deemph = code / 128;
    w0 = (code / 16) % 8;
    w1 = (code / 4) % 4;
    w2 = code % 4;
    margin = register_base[deemph] + shape(w0, w1, w2, 0);
    if (margins == OTHER_BEST) margin = other_base[deemph] + shape(w0, w1, w2, deemph == 3 ? 2 : 0);
    if (margins == NONE_BEST) margin = 100 + shape(w0, w1, w2, 0);
    if (margins == TOP_BEST) margin = top_base[deemph] + shape(w0, w1, w2, 0);
    if (margins == NO_VALID) margin = 0;

    // code 3 has a peak at the incumbent's weights that its own weight search cannot find
    if (margins == RETUNE_TIES && deemph == 3) margin = w0 == 2 && w1 == 1 && w2 == 1 ? 200 : 180 + tie_w1[w1];
    return margin;
  endfunction

  // REFERENCE SEARCH
  // The search as the architecture states it, on the table alone: trials in order, kept pair and margin.
  int expected_trials[$];
  int expected_pair, expected_margin;

  task automatic expected_tune(input int deemph, output int weights, output int margin);
    int w[3] = '{0, 0, 0};
    int codes[4] = '{8, 4, 4, 8};
    int slot[4] = '{0, 1, 2, 0};
    int best, best_code, value;
    for (int axis = 0; axis < 4; axis++) begin
      best = 0;
      best_code = 0;
      for (int t = 0; t < codes[axis]; t++) begin
        w[slot[axis]] = t;
        value = margin_of(pair(deemph, w[0], w[1], w[2]));
        expected_trials.push_back(pair(deemph, w[0], w[1], w[2]));
        if (t == 0 || value > best) begin
          best = value;
          best_code = t;
        end
      end
      w[slot[axis]] = best_code;
    end
    weights = pair(0, w[0], w[1], w[2]);
    margin = best;
  endtask

  task automatic expected_search(input int register);
    int weights, margin, other_weights, other_margin, best_code, best, value;
    expected_trials.delete();
    expected_tune(register, weights, margin);
    best_code = register;
    best = margin;
    for (int code = 0; code < 8; code++) begin
      if (code == register) continue;
      value = margin_of(pair(code, 0, 0, 0) + weights);
      expected_trials.push_back(pair(code, 0, 0, 0) + weights);
      if (value > best) begin
        best = value;
        best_code = code;
      end
    end
    expected_pair = pair(register, 0, 0, 0) + weights;
    expected_margin = margin;
    if (best_code != register) begin
      expected_tune(best_code, other_weights, other_margin);
      if (other_margin > margin) begin
        expected_pair = pair(best_code, 0, 0, 0) + other_weights;
        expected_margin = other_margin;
      end
    end
  endtask

  // SCRIPTED FAR END
  // The far end sees the code lines LATENCY clocks late. Each report gives the margin of the pair seen at
  // the start of its window, so a report whose window saw a change carries the previous trial's margin.
  int clocks = 0;
  int seen[$];           // pairs seen by the far end, oldest first, lane_en low as -1
  int seen_run = 0;      // clocks the newest seen pair has held
  int line_history[$];   // pairs on the lines, for the far end's latency
  int framed_pair = -1, framed_margin = 0;
  bit framed_mixed = 1;
  int framed_at = 0;
  bit valid_now = 0;
  int margin_now = 0;

  int sent_pair = -1;    // pair that the lines carry, lane_en low as -1

  always @(ps or w0e or w1e or w2e or lane_en) sent_pair = lane_en === 1'b1 ? lines_pair() : -1;

  always @(negedge clk) begin
    int view;
    clocks++;
    line_history.push_back(sent_pair);
    if (line_history.size() > LATENCY) begin
      view = line_history.pop_front();
      seen_run = seen.size() > 0 && seen[$] == view ? seen_run + 1 : 1;
      seen.push_back(view);
      if (seen.size() > WINDOW) void'(seen.pop_front());
      valid_now     = seen[0] >= 0 && margins != NO_VALID;
      margin_now    = seen[0] >= 0 ? margin_of(seen[0]) : 0;
      report_valid  <= valid_now;
      report_margin <= 8'(margin_now);
    end

    // the frame that bc_tx latches on the next rising edge
    if (far_end.position == WINDOW - 1) begin
      framed_pair   = seen.size() > 0 ? seen[0] : -1;
      framed_mixed  = seen_run < WINDOW;
      framed_margin = valid_now ? margin_now : 0;
      framed_at     = clocks;
    end
  end

  // REPORT WATCH
  // Every report the logic accepts must carry the last frame's margin, and every report it counts must come
  // from a window sent wholly on the codes still on the lines.
  int accepted = 0, wrong_reports = 0, counted = 0, counted_mixed = 0, counted_stale = 0, passed_clean = 0;
  int entered_at = -1;   // far end's clock, counted from its first window, at which SEARCH set its first codes
  int receiver_delay = -1;
  int trials[$];
  bit glitched[WINDOW];  // window clocks that had a glitch during SEARCH
  bit watch = 0;

  always @(negedge clk) begin
    if (dut.state == S_SEARCH && entered_at < 0) entered_at = far_end.windows * WINDOW + far_end.position;
    if (dut.state != S_SEARCH) entered_at = -1;
    if (watch && dut.report && dut.state == S_SEARCH && !dut.counts && !framed_mixed && framed_pair == lines_pair())
      passed_clean++;
    if (watch && dut.report) begin
      accepted++;
      if (dut.report_margin !== 8'(framed_margin)) wrong_reports++;
      if (receiver_delay < 0) receiver_delay = clocks - framed_at - FRAME_END;
    end
    if (watch && dut.counts) begin
      counted++;
      if (framed_mixed) counted_mixed++;
      if (framed_pair != lines_pair()) counted_stale++;
    end
    if (watch && dut.state == S_SEARCH && dut.step) trials.push_back(lines_pair());
    if (dut.state == S_SEARCH && far_end.glitch) glitched[far_end.position] = 1;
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

  int unknown_clocks = 0;
  bit released = 0;

  always @(negedge clk) if (released && unknown_outputs() != 0) unknown_clocks++;

  task automatic reset_test();
    int worst, now;
    rst_n = 1'b0;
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
    paddr = STATUS;
    released = 1;
    $display("figure reset_unknown_outputs = %0d", worst);
    check(worst == 0, "reset", $sformatf("%0d outputs unknown with rst_n low and for 40 clocks after", worst));
  endtask

  // SEARCH RUNS
  logic [7:0][15:0] post_rows;

  for (genvar code = 0; code < 8; code++) begin : reference
    post_select post (.deemph(3'(code)), .ps(post_rows[code]));
  end

  function automatic logic [15:0] post_row(input int deemph);
    return post_rows[deemph];
  endfunction

  int search_clocks;

  // Waits for the negative edge before a trial's step, or gives up after a trial's time-out.
  task automatic wait_step(output bit seen);
    int waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (!dut.step && waited <= TIMEOUT);
    seen = dut.step;
  endtask

  task automatic wait_state(input int state, input int limit, output int waited);
    waited = 0;
    paddr = STATUS;
    do begin
      @(negedge clk);
      #1 waited++;
    end while (prdata[2:0] != 3'(state) && waited < limit);
  endtask

  // Starts a SEARCH at the register code with the weights written before it, and waits for its end.
  task automatic run_search(input int register, input int weights_before, output logic [15:0] status);
    int waited;
    write_reg(DEEMPH, 16'(register));
    write_reg(WEIGHT, weight_word(weights_before));
    write_reg(CTRL, ENABLE | START | PRBS | SEARCH_BIT);
    watch = 1;
    wait_state(S_SEARCH, 2000, waited);
    check(prdata[2:0] == S_SEARCH, "search_entered", $sformatf("state %0d after %0d clocks", prdata[2:0], waited));
    search_clocks = 0;
    paddr = STATUS;
    do begin
      @(negedge clk);
      #1 search_clocks++;
    end while (prdata[2:0] == S_SEARCH && search_clocks < 40000);
    read_reg(STATUS, status);
  endtask

  // trials seen, or those of the reference search
  function automatic string trials_text(input bit reference);
    string text = "";
    if (reference) foreach (expected_trials[k]) text = {text, " ", pair_text(expected_trials[k])};
    else           foreach (trials[k]) text = {text, " ", pair_text(trials[k])};
    return text;
  endfunction

  task automatic kept_checks(input string name, input int register, input logic [15:0] status);
    logic [15:0] deemph_read, weights, bcstat;
    int kept;
    read_reg(DEEMPH, deemph_read);
    read_reg(WEIGHT, weights);
    read_reg(BCSTAT, bcstat);
    kept = pair(deemph_read[6:4], weights[2:0], weights[4:3], weights[6:5]);
    check(status[2:0] == S_RUN && bcstat[1] && !bcstat[0] && lane_en, {name, "_run"},
          $sformatf("state %0d, BCSTAT %h after %0d clocks in SEARCH", status[2:0], bcstat, search_clocks));
    check(kept == expected_pair && deemph_read[2:0] == 3'(register), {name, "_kept"},
          $sformatf("found %s, expected %s (margin %0d), register code %0d", pair_text(kept),
                    pair_text(expected_pair), expected_margin, deemph_read[2:0]));
    check(lines_pair() == expected_pair && ps == post_row(expected_pair / 128), {name, "_lines"},
          $sformatf("driver lines on %s, ps %b", pair_text(lines_pair()), ps));
    check(trials.size() == expected_trials.size() && trials_text(0) == trials_text(1),
          {name, "_trials"}, $sformatf("%0d trials, expected %0d:%s", trials.size(), expected_trials.size(),
                                       trials_text(0)));
  endtask

  task automatic report_checks(input string name, input bit some_dropped);
    logic [15:0] bcstat;
    read_reg(BCSTAT, bcstat);
    check(wrong_reports == 0 && accepted > 0, {name, "_reports"},
          $sformatf("%0d reports accepted, %0d with a margin other than the frame's", accepted, wrong_reports));
    check(counted_mixed == 0 && counted_stale == 0 && counted == 2 * trials.size(), {name, "_settling"},
          $sformatf("%0d reports counted for %0d trials, %0d from windows that saw a change, %0d on other codes",
                    counted, trials.size(), counted_mixed, counted_stale));
    check(some_dropped ? bcstat[15:8] > 0 : bcstat[15:8] == 0, {name, "_dropped_frames"},
          $sformatf("BCSTAT.errors %0d", bcstat[15:8]));
    check(unknown_clocks == 0, {name, "_no_unknown"}, $sformatf("%0d clocks with an unknown output", unknown_clocks));
  endtask

  // CASES
  task automatic search_case(input string name, input int register, input bit faults);
    logic [15:0] status;
    expected_search(register);
    run_search(register, 0, status);
    kept_checks(name, register, status);
    report_checks(name, faults);
  endtask

  // The line dies after the first weight search, so the time-out comes with trial codes on the driver.
  task automatic held_case(input string name);
    logic [15:0] status, bcstat, weights, deemph_read;
    int written = pair(0, 6, 3, 2);
    expected_search(5);
    run_search(5, written, status);
    read_reg(BCSTAT, bcstat);
    read_reg(WEIGHT, weights);
    read_reg(DEEMPH, deemph_read);
    check(status[2:0] == S_ERROR && status[6] && bcstat[0] && !bcstat[1], {name, "_error"},
          $sformatf("state %0d, STATUS.timeout %b, BCSTAT %h after %0d clocks in SEARCH", status[2:0], status[6],
                    bcstat, search_clocks));
    check(trials.size() > 24 && trials.size() < expected_trials.size(), {name, "_during_search"},
          $sformatf("%0d trials before the time-out", trials.size()));
    check(weights == 16'({2'd2, 2'd3, 3'd6}) && lines_pair() == pair(5, 0, 0, 0) + written && ps == post_row(5)
          && deemph_read == 16'd5, {name, "_codes_restored"},
          $sformatf("WEIGHT %h, DEEMPH %h, driver lines on %s", weights, deemph_read, pair_text(lines_pair())));
    check(unknown_clocks == 0, {name, "_no_unknown"}, $sformatf("%0d clocks with an unknown output", unknown_clocks));
  endtask

  task automatic no_valid_case();
    logic [15:0] status, bcstat, weights;
    int written = pair(0, 4, 1, 0);
    expected_search(5);
    run_search(5, written, status);
    read_reg(BCSTAT, bcstat);
    read_reg(WEIGHT, weights);
    check(status[2:0] == S_ERROR && !bcstat[0] && !bcstat[1] && trials.size() == 31, "no_valid_error",
          $sformatf("state %0d, BCSTAT %h after %0d trials", status[2:0], bcstat, trials.size()));
    check(weights == 16'({2'd0, 2'd1, 3'd4}) && lines_pair() == pair(5, 0, 0, 0) + written, "no_valid_codes_restored",
          $sformatf("WEIGHT %h, driver lines on %s", weights, pair_text(lines_pair())));
    check(unknown_clocks == 0, "no_valid_no_unknown", $sformatf("%0d clocks with an unknown output", unknown_clocks));
  endtask

  // SEARCH starts at a chosen phase of the far end's windows, so that the first window wholly on its codes
  // begins a few clocks either side of the far end's latency, and the first trial counts a report exactly
  // when its window saw no change.
  task automatic settling_case();
    logic [15:0] status;
    int from_start, started, waited, offset;
    bit stepped;
    write_reg(DEEMPH, 16'd5);
    for (int target = LATENCY - 3; target <= LATENCY + 3; target++) begin
      if (target == LATENCY - 3) begin
        started = far_end.windows * WINDOW + far_end.position;
        write_reg(CTRL, ENABLE | START | PRBS | SEARCH_BIT);
        wait_state(S_SEARCH, 2000, waited);
        from_start = entered_at - started;
      end
      write_reg(CTRL, 16'd0);
      // The window after the one SEARCH starts in begins WINDOW - (entry position) clocks after the start.
      while ((far_end.position + from_start + target) % WINDOW != 0) @(negedge clk);
      started = far_end.windows * WINDOW + far_end.position;
      counted = 0; counted_mixed = 0; counted_stale = 0; passed_clean = 0;
      watch = 1;
      write_reg(CTRL, ENABLE | START | PRBS | SEARCH_BIT);
      wait_state(S_SEARCH, 2000, waited);
      offset = WINDOW - entered_at % WINDOW;
      wait_step(stepped);
      #1 watch = 0;
      check(stepped && offset == target && counted == 2 && counted_mixed == 0 && passed_clean == 0,
            $sformatf("settling_offset_%0d", target),
            $sformatf("first window on the new codes %0d clocks after them, far end %0d clocks late: %0d reports counted, %0d from windows that saw a change, %0d from clean windows passed over",
                      offset, LATENCY, counted, counted_mixed, passed_clean));
    end
    check(unknown_clocks == 0, "settling_no_unknown", $sformatf("%0d clocks with an unknown output", unknown_clocks));
  endtask

  // CTRL, WEIGHT and ZCODE writes during SEARCH, in RUN and in IDLE.
  task automatic writes_case();
    logic [15:0] status, weight_before, weight_after, zcode_before, zcode_after, value, bcstat;
    int lines_before, waited;
    logic [2*N-1:0] trim_before;
    int found_pair;
    bit stepped;
    expected_search(5);
    write_reg(DEEMPH, 16'd5);
    write_reg(WEIGHT, 16'd0);
    write_reg(CTRL, ENABLE | START | PRBS | SEARCH_BIT);
    watch = 1;
    wait_state(S_SEARCH, 2000, waited);

    // during SEARCH, just after a trial's step so that no other step falls among the writes
    repeat (3) wait_step(stepped);
    @(negedge clk);
    lines_before = lines_pair();
    trim_before = {pu, pd};
    read_reg(WEIGHT, weight_before);
    read_reg(ZCODE, zcode_before);
    write_reg(WEIGHT, 16'h007f);
    write_reg(ZCODE, {8'd20, 8'd90});
    write_reg(CTRL, ENABLE | PRBS);
    write_reg(CTRL, ENABLE | PRBS | FORCE | SEARCH_BIT);
    write_reg(DEEMPH, 16'd2);
    read_reg(WEIGHT, weight_after);
    read_reg(ZCODE, zcode_after);
    read_reg(STATUS, status);
    check(weight_after == weight_before && zcode_after == zcode_before && lines_pair() == lines_before && {pu, pd} == trim_before
          && status[2:0] == S_SEARCH && stepped, "writes_during_search_held",
          $sformatf("WEIGHT %h then %h, ZCODE %h then %h, lines %s then %s, state %0d", weight_before, weight_after,
                    zcode_before, zcode_after, pair_text(lines_before), pair_text(lines_pair()), status[2:0]));
    search_clocks = 0;
    do begin
      @(negedge clk);
      #1 search_clocks++;
    end while (prdata[2:0] == S_SEARCH && search_clocks < 40000);
    read_reg(STATUS, status);
    kept_checks("writes", 2, status);
    found_pair = lines_pair();

    // in RUN, CTRL acts only at the next start, WEIGHT and ZCODE at once
    write_reg(CTRL, ENABLE | PRBS);
    read_reg(STATUS, status);
    check(status[2:0] == S_RUN && lines_pair() == expected_pair, "writes_run_ctrl",
          $sformatf("search cleared without start: state %0d, lines %s", status[2:0], pair_text(lines_pair())));
    write_reg(WEIGHT, {9'd0, 2'd3, 2'd2, 3'd5});
    write_reg(ZCODE, {8'd33, 8'd44});
    check(lines_pair() == pair(expected_pair / 128, 5, 2, 3) && ones(pu, N) == 44 && ones(pd, N) == 33,
          "writes_run_weight_zcode", $sformatf("lines %s, pu %0d pd %0d", pair_text(lines_pair()), ones(pu, N), ones(pd, N)));
    write_reg(WEIGHT, weight_word(found_pair));

    // IDLE keeps the found pair, and CTRL writes there act only at the next start
    write_reg(CTRL, ENABLE | PRBS | IDLE_BIT);
    write_reg(CTRL, ENABLE | PRBS | IDLE_BIT | SEARCH_BIT);
    write_reg(CTRL, ENABLE | PRBS | IDLE_BIT);
    read_reg(STATUS, status);
    check(status[2:0] == S_IDLE && !lane_en && lines_pair() == found_pair, "writes_idle",
          $sformatf("state %0d, lines %s", status[2:0], pair_text(lines_pair())));
    write_reg(WEIGHT, {9'd0, 2'd1, 2'd1, 3'd1});
    check(lines_pair() == pair(found_pair / 128, 1, 1, 1), "writes_idle_weight",
          $sformatf("lines %s", pair_text(lines_pair())));
    write_reg(WEIGHT, weight_word(found_pair));
    write_reg(CTRL, ENABLE | PRBS);
    read_reg(STATUS, status);
    read_reg(BCSTAT, bcstat);
    check(status[2:0] == S_RUN && lane_en && lines_pair() == found_pair && bcstat[1], "writes_wake_keeps_found",
          $sformatf("state %0d, lines %s, BCSTAT %h", status[2:0], pair_text(lines_pair()), bcstat));

    // a start without search returns to the register code, and so does a reset
    write_reg(CTRL, ENABLE | START | PRBS | FORCE);
    read_reg(BCSTAT, bcstat);
    read_reg(DEEMPH, value);
    check(ps == post_row(2) && !bcstat[1] && value == {9'd0, 3'(expected_pair / 128), 4'd2}, "writes_start_register_code",
          $sformatf("ps %b, BCSTAT %h, DEEMPH %h", ps, bcstat, value));
    write_reg(CTRL, ENABLE | START | PRBS | FORCE | SEARCH_BIT);
    read_reg(STATUS, status);
    check(status[2:0] == S_RUN && ps == post_row(2), "writes_force_start_register_code",
          $sformatf("state %0d, ps %b with search and force latched and nothing found", status[2:0], ps));
    report_checks("writes", 0);
    released = 0;
    rst_n = 1'b0;
    #1 check(ps == 16'd0 && lines_pair() == 0, "writes_reset_register_code", $sformatf("ps %b after reset", ps));
    rst_n = 1'b1;
  endtask

  initial begin
    string name;
    int covered;
    if (!$value$plusargs("case=%s", name)) begin
      $display("error: no +case=NAME");
      $fatal(1);
    end
    reset_test();
    if (name == "register") begin
      margins = REGISTER_BEST;
      search_case(name, 5, 0);
      $display("figure search_clocks_register = %0d", search_clocks);
      check(search_clocks <= SEARCH_LIMIT, "register_clocks", $sformatf("%0d word clocks in SEARCH", search_clocks));
      $display("figure receiver_delay = %0d", receiver_delay);
      check(receiver_delay == RECEIVER_DELAY, "receiver_delay",
            $sformatf("%0d word clocks from a stop bit's end to the report, %0d in the settling budget",
                      receiver_delay, RECEIVER_DELAY));
    end else if (name == "other") begin
      margins = OTHER_BEST;
      search_case(name, 5, 0);
      $display("figure search_clocks_retrained = %0d", search_clocks);
      check(search_clocks <= SEARCH_LIMIT, "other_clocks", $sformatf("%0d word clocks in SEARCH", search_clocks));
    end else if (name == "none") begin
      margins = NONE_BEST;
      search_case(name, 5, 0);
    end else if (name == "retune_ties") begin
      margins = RETUNE_TIES;
      search_case(name, 5, 0);
    end else if (name == "top") begin
      margins = TOP_BEST;
      search_case(name, 7, 0);
    end else if (name == "no_valid") begin
      margins = NO_VALID;
      no_valid_case();
    end else if (name == "glitch" || name == "drop_start" || name == "flip") begin
      margins = OTHER_BEST;
      search_case(name, 5, 1);
      if (name == "glitch") begin
        covered = 0;
        for (int clock = 0; clock < WINDOW; clock++) covered += glitched[clock];
        check(covered == WINDOW, "glitch_every_position",
              $sformatf("glitches on %0d of the %0d clocks of a frame and its gap during SEARCH", covered, WINDOW));
      end
    end else if (name == "held_high" || name == "held_low") begin
      margins = OTHER_BEST;
      held_case(name);
    end else if (name == "settling") begin
      margins = REGISTER_BEST;
      settling_case();
    end else if (name == "writes") begin
      margins = OTHER_BEST;
      writes_case();
    end else begin
      $display("error: unknown case %s", name);
      $fatal(1);
    end
    $display("figure search_failures = %0d", failures);
    $display("end of run");
    $finish;
  end

endmodule

// Bench receiver: slices the far end once a UI at the eye centre and measures the eye it sees.
`timescale 1ps/1fs
module rx (
  input  logic        clk,
  input  logic        rst_n,     // holds rx_valid and margin_valid low
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic [7:0]  rx_margin,
  output logic        margin_valid,
  output logic        report_valid,  // far end's report over the last REPORT_WORDS word clocks
  output logic [7:0]  report_margin
);

  localparam real UI = 62.5;
  localparam int  WINDOW = 128;          // bits of one margin window, eight words
  localparam int  MIN_CROSSINGS = 4;
  localparam int  LIMIT = 65536;         // crossings kept in a figure window
  localparam real RESOLUTION = 0.002;    // ps, crossing search
  localparam int  LOCK_RUN = 32;         // bits that must follow PRBS7 before the check locks
  localparam int  REPORT_WORDS = 96;     // W of the back-channel, twelve margin windows
  localparam int  REPORT_RING = 16;      // margin windows kept for the report

  // SLICER
  real sample_time, previous_time, previous_value;
  bit  previous_bit, started;

  // EYE
  // Crossing times go into phases[] for the spread; a window holds the last WINDOW bits.
  real phases [0:LIMIT-1];
  real window_times [0:WINDOW-1];
  int  window_count, window_bits;
  bit  margin_ready;
  logic [7:0] margin_next;
  real mean_phase, spread;

  // WORDS
  logic [63:0] queue;
  int queued;

  // PRBS7 CHECK
  logic [6:0] received, expected;
  logic [31:0] recent;
  bit  locked;
  int  run;

  // REPORT
  // Each margin window is kept with the word clock in which it began and whether the check held its
  // lock at every bit of it.
  int  words;
  int  window_first_word;
  bit  window_unlocked;
  logic [7:0] ring_margin [0:REPORT_RING-1];
  int  ring_first [0:REPORT_RING-1];
  bit  ring_unlocked [0:REPORT_RING-1];
  int  ring_count;

  // FIGURES
  bit  figures_on;
  real figure_times [0:LIMIT-1];
  int  figure_count, figure_bits, figure_errors;  // bits in the window, and those not confirmed
  real figure_start, figure_stop;
  real figure_width, figure_height, figure_pp, figure_centre;

  initial begin
    rx_word = '0;
    rx_valid = 1'b0;
    rx_margin = '0;
    margin_valid = 1'b0;
    queue = '0;
    queued = 0;
    window_count = 0;
    window_bits = 0;
    margin_ready = 1'b0;
    received = '0;
    expected = '0;
    recent = '0;
    locked = 1'b0;
    run = 0;
    figures_on = 1'b0;
    figure_bits = 0;
    figure_errors = 0;
    figure_count = 0;
    started = 1'b0;
    words = 0;
    window_first_word = 0;
    window_unlocked = 1'b0;
    ring_count = 0;
    report_valid = 1'b0;
    report_margin = '0;
  end

  function automatic real phase_of(input real t);
    return t - UI * $floor(t / UI);
  endfunction

  // CROSSING SEARCH
  // False position with the Illinois step on the bracket of two slicer samples of opposite sign
  function automatic real crossing(input real t_low, input real v_low, input real t_high, input real v_high);
    real t, v, last;
    int side, n;
    side = 0;
    last = t_low;
    t = t_low;
    for (n = 0; n < 60; n++) begin
      t = (t_low * v_high - t_high * v_low) / (v_high - v_low);
      if (!(t > t_low && t < t_high)) t = 0.5 * (t_low + t_high);
      if (t - last < RESOLUTION && last - t < RESOLUTION) return t;
      last = t;
      v = link.far_end(t);
      if (v == 0.0) return t;
      if ((v > 0.0) == (v_low > 0.0)) begin
        t_low = t;
        v_low = v;
        if (side == -1) v_high = 0.5 * v_high;
        side = -1;
      end else begin
        t_high = t;
        v_high = v;
        if (side == 1) v_low = 0.5 * v_low;
        side = 1;
      end
      if (t_high - t_low < RESOLUTION) return 0.5 * (t_low + t_high);
    end
    return t;
  endfunction

  // SPREAD
  // Circular mean and peak-to-peak spread (UI less the largest gap) of the first count phases
  task automatic fold(input int count);
    int i, j, gap;
    real held, sine, cosine, widest;
    sine = 0.0;
    cosine = 0.0;
    for (i = 0; i < count; i++) begin
      sine += $sin(2.0 * 3.141592653589793 * phases[i] / UI);
      cosine += $cos(2.0 * 3.141592653589793 * phases[i] / UI);
    end
    mean_phase = phase_of($atan2(sine, cosine) * UI / (2.0 * 3.141592653589793));

    // shell sort, then the largest gap between neighbours around the circle
    for (gap = count / 2; gap > 0; gap = gap / 2)
      for (i = gap; i < count; i++) begin
        held = phases[i];
        for (j = i; j >= gap && phases[j - gap] > held; j -= gap) phases[j] = phases[j - gap];
        phases[j] = held;
      end
    widest = phases[0] + UI - phases[count - 1];
    for (i = 1; i < count; i++) if (phases[i] - phases[i - 1] > widest) widest = phases[i] - phases[i - 1];
    spread = UI - widest;
  endtask

  // SLICER LOOP
  initial begin
    real value, found;
    bit decision;
    sample_time = 0.5 * UI;
    forever begin
      #(sample_time - $realtime);
      value = link.far_end(sample_time);
      decision = value > 0.0;
      if (started && decision != previous_bit) begin
        found = crossing(previous_time, previous_value, sample_time, value);
        if (window_count < WINDOW) window_times[window_count++] = found;
        if (figures_on && figure_count < LIMIT) figure_times[figure_count++] = found;
      end
      if (figures_on) begin
        if (figure_start < 0.0) figure_start = sample_time;
        figure_stop = sample_time;
        figure_bits++;
        figure_errors++;
      end
      started = 1'b1;
      previous_time = sample_time;
      previous_value = value;
      previous_bit = decision;
      if (queued == 64) begin
        queue = queue >> 16;
        queued -= 16;
      end
      queue[queued++] = decision;
      check(decision);
      sample_time += UI;
      if (++window_bits == WINDOW) close_window();
    end
  end

  // MARGIN WINDOW
  // The width of each window trains the weights; its mean crossing re-centres the slicer.
  task automatic close_window();
    int i;
    real width, shift;
    if (window_count >= MIN_CROSSINGS) begin
      for (i = 0; i < window_count; i++) phases[i] = phase_of(window_times[i]);
      fold(window_count);
      width = (UI - spread) / UI;
      margin_next = width <= 0.0 ? 8'd0 : width * 256.0 >= 255.0 ? 8'd255 : $rtoi(width * 256.0 + 0.5);
      shift = phase_of(mean_phase + 0.5 * UI - sample_time);
      if (shift > 0.5 * UI) shift -= UI;
      sample_time += shift;
    end else margin_next = 8'd0;
    margin_ready = 1'b1;
    keep_window(margin_next);
    window_count = 0;
    window_bits = 0;
  endtask

  task automatic keep_window(input logic [7:0] margin);
    int slot;
    slot = ring_count % REPORT_RING;
    ring_margin[slot] = margin;
    ring_first[slot] = window_first_word;
    ring_unlocked[slot] = window_unlocked;
    ring_count++;
    window_first_word = words;
    window_unlocked = 1'b0;
  endtask

  // BACK-CHANNEL REPORT
  // The report is the worst width of the margin windows that began within the last REPORT_WORDS word
  // clocks and have closed, and it is valid only when the check was locked at every bit of them. The
  // worst rather than the mean, because the far end's errors come from its narrowest eye, and a
  // mean lets one window that closed hide behind ten open ones. A window begun before the report's
  // own W word clocks may hold bits of the codes before a change, so it never counts.
  task automatic report(output bit valid, output logic [7:0] margin);
    int i, slot, counted;
    valid = 1'b1;
    margin = 8'd255;
    counted = 0;
    for (i = 0; i < REPORT_RING && i < ring_count; i++) begin
      slot = (ring_count - 1 - i) % REPORT_RING;
      if (ring_first[slot] >= words - REPORT_WORDS) begin
        counted++;
        if (ring_unlocked[slot]) valid = 1'b0;
        if (ring_margin[slot] < margin) margin = ring_margin[slot];
      end
    end
    if (counted < REPORT_WORDS / (WINDOW / 16) - 1) valid = 1'b0;
    if (!valid) margin = 8'd0;
  endtask

  // PRBS7 CHECK
  // The check locks after LOCK_RUN bits that follow x^7 + x^6 + 1, then runs its own register and
  // counts bit errors; more than eight errors in 32 bits drop the lock. A figure-window bit counts
  // as an error until a locked check finds it right, so a check that never locks reports every bit.
  task automatic check(input bit decision);
    bit error;
    if (!locked) begin
      window_unlocked = 1'b1;
      if (received != '0 && decision == (received[6] ^ received[5])) run++;
      else run = 0;
      received = {received[5:0], decision};
      if (run >= LOCK_RUN) begin
        locked = 1'b1;
        expected = received;
        recent = '0;
      end
    end else begin
      expected = {expected[5:0], expected[6] ^ expected[5]};
      error = decision != expected[0];
      received = {received[5:0], decision};
      recent = {recent[30:0], error};
      if (figures_on && !error) figure_errors--;
      if ($countones(recent) > 8) begin
        locked = 1'b0;
        run = 0;
      end
    end
  endtask

  // WORD CLOCK OUTPUTS
  always @(posedge clk or negedge rst_n) begin
    bit valid;
    logic [7:0] margin;
    if (rst_n !== 1'b1) begin
      rx_valid <= 1'b0;
      margin_valid <= 1'b0;
      margin_ready = 1'b0;
      report_valid <= 1'b0;
      report_margin <= '0;
    end else begin
      words++;
      report(valid, margin);
      report_valid <= valid;
      report_margin <= margin;
      if (queued >= 16) begin
        rx_word <= queue[15:0];
        rx_valid <= 1'b1;
        queue = queue >> 16;
        queued -= 16;
      end else rx_valid <= 1'b0;
      if (margin_ready) begin
        rx_margin <= margin_next;
        margin_valid <= 1'b1;
        margin_ready = 1'b0;
      end else margin_valid <= 1'b0;
    end
  end

  // FIGURE WINDOW
  task automatic figures_begin();
    figures_on = 1'b1;
    figure_count = 0;
    figure_bits = 0;
    figure_errors = 0;
    figure_start = -1.0;
  endtask

  // Eye of the figure window as the far end gives it: crossing spread, width, and the height at
  // the centre phase between the lowest one and the highest zero
  task automatic figures_end();
    int i;
    real t, v, lowest_one, highest_zero;
    figures_on = 1'b0;
    if (figure_count < MIN_CROSSINGS) $fatal(1, "rx: %0d crossings in the figure window", figure_count);
    for (i = 0; i < figure_count; i++) phases[i] = phase_of(figure_times[i]);
    fold(figure_count);
    figure_pp = spread;
    figure_width = (UI - spread) / UI;
    figure_centre = phase_of(mean_phase + 0.5 * UI);
    lowest_one = 1e9;
    highest_zero = -1e9;
    t = figure_centre + UI * $ceil((figure_start - figure_centre) / UI - 1e-6);
    for (; t <= figure_stop + 1e-6 * UI; t += UI) begin
      v = link.far_end(t);
      if (v > 0.0) begin if (v < lowest_one) lowest_one = v; end
      else if (v > highest_zero) highest_zero = v;
    end
    if (lowest_one == 1e9 || highest_zero == -1e9) $fatal(1, "rx: the figure window holds only ones or zeros");
    figure_height = lowest_one - highest_zero;
  endtask

endmodule

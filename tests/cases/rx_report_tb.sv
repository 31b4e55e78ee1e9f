// Bench receiver's back-channel report on a far end of known crossings.
`timescale 1ps/1fs

// PRBS7 far end whose crossings sit on the bit boundaries, with every odd boundary moved late by a
// chosen shift in up to two stretches of word clocks, and its bits inverted in a third.
module far_end_stub;
  localparam real UI = 62.5;
  localparam real EDGE = 10.0;  // ps, linear transition about each crossing

  bit  sequence_bits [0:126];
  real shift_a, shift_b;
  int  from_a, to_a, from_b, to_b, flip_from, flip_to;

  initial begin
    logic [6:0] state;
    int k;
    state = 7'h7f;
    for (k = 0; k < 127; k++) begin
      sequence_bits[k] = state[6] ^ state[5];
      state = {state[5:0], sequence_bits[k]};
    end
    if (!$value$plusargs("shift_a=%f", shift_a)) shift_a = 0.0;
    if (!$value$plusargs("from_a=%d", from_a)) from_a = -1;
    if (!$value$plusargs("to_a=%d", to_a)) to_a = -1;
    if (!$value$plusargs("shift_b=%f", shift_b)) shift_b = 0.0;
    if (!$value$plusargs("from_b=%d", from_b)) from_b = -1;
    if (!$value$plusargs("to_b=%d", to_b)) to_b = -1;
    if (!$value$plusargs("flip_from=%d", flip_from)) flip_from = -1;
    if (!$value$plusargs("flip_to=%d", flip_to)) flip_to = -1;
  end

  function automatic real level(input int k);
    int word;
    bit value;
    if (k < 0) return -1.0;
    word = k / 16;
    value = sequence_bits[k % 127];
    if (word >= flip_from && word < flip_to) value = !value;
    return value ? 1.0 : -1.0;
  endfunction

  function automatic real shift(input int boundary);
    int word;
    word = boundary / 16;
    if (boundary % 2 == 0) return 0.0;
    if (word >= from_a && word < to_a) return shift_a;
    if (word >= from_b && word < to_b) return shift_b;
    return 0.0;
  endfunction

  function automatic real far_end(input real t);
    int boundary;
    real crossing, earlier, later, x;
    boundary = $rtoi(t / UI + 0.5);
    crossing = boundary * UI + shift(boundary);
    earlier = level(boundary - 1);
    later = level(boundary);
    x = (t - crossing + EDGE / 2) / EDGE;
    if (x < 0.0) x = 0.0;
    if (x > 1.0) x = 1.0;
    return earlier + (later - earlier) * x;
  endfunction
endmodule

module rx_report_tb;
  logic clk = 1'b0, rst_n = 1'b1;
  logic [15:0] rx_word;
  logic rx_valid, margin_valid, report_valid;
  logic [7:0] rx_margin, report_margin;
  int words, last;

  far_end_stub link ();

  rx receiver (
    .clk(clk), .rst_n(rst_n), .rx_word(rx_word), .rx_valid(rx_valid), .rx_margin(rx_margin),
    .margin_valid(margin_valid), .report_valid(report_valid), .report_margin(report_margin)
  );

  initial forever begin #500 clk = 1'b1; #500 clk = 1'b0; end

  initial begin
    if (!$value$plusargs("last=%d", last)) last = 400;
    words = 0;
    forever begin
      @(posedge clk);
      words++;
      #1;
      if (words % 10 == 0) $display("report %0d valid %0d margin %0d", words, report_valid, report_margin);
      if (words >= last) $finish;
    end
  end
endmodule

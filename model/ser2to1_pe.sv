// 2:1 serialiser with phase emphasis: each transition edge is delayed by the weights its TCK selects.
`timescale 1ps/1fs
module ser2to1_pe (
  input  logic       even,
  input  logic       odd,
  input  logic       ck8,
  input  logic       ck8b,
  input  logic [6:0] w0e,
  input  logic [2:0] w1e,
  input  logic [2:0] w2e,
  output logic       main,
  output logic       mainb,
  output logic       post,
  output logic       postb
);

  real latency [0:15];              // ck8 edge to main at vdd/2 at zero weights, by 8 * rising + TCK
  real shift0 [0:7];                // added delay at each code of w0 when TCK[0] is set
  real shift1 [0:3];
  real shift2 [0:3];
  real phase;                       // even bits leave this much later than odd bits after their ck8 edge
  real post_rise, post_fall;        // lag of a post edge behind the main edge it leaves with, by post's direction
  real hold_rise, hold_fall;        // ck8 edge to a post edge while main holds
  real post_same;                   // added to a post edge whose D[-1] equals D[-3]
  logic [1:0] pair0 = 2'b00, pair1 = 2'b00;  // {odd, even} taken at the last two ck8 falling edges
  logic [3:0] history = 4'b0000;             // D[-1] in bit 0 up to D[-4]

  // PARAMETERS
  initial begin
    int fd, index, code;
    string line, word;
    real delay;
    logic [15:0] seen, timed;
    seen = '0;
    timed = '0;
    phase = model_file::value("phase_offset") * 1e12;
    post_rise = model_file::value("post_rise_offset") * 1e12;
    post_fall = model_file::value("post_fall_offset") * 1e12;
    hold_rise = model_file::value("post_hold_rise") * 1e12;
    hold_fall = model_file::value("post_hold_fall") * 1e12;
    post_same = model_file::value("post_same_shift") * 1e12;
    fd = model_file::open();
    while (!$feof(fd)) begin
      line = "";
      word = "";
      if ($fgets(line, fd) <= 0 || $sscanf(line, "%s %d %d %f", word, index, code, delay) != 4) continue;
      if (word == "latency") begin
        if (index < 0 || index > 1 || code < 0 || code > 7)
          $fatal(1, "ser2to1_pe: latency row out of range: %s", line);
        latency[8 * index + code] = delay * 1e12;
        timed[8 * index + code] = 1'b1;
      end else if (word == "weight") begin
        if (index == 0 && code >= 0 && code < 8) shift0[code] = delay * 1e12;
        else if (index == 1 && code >= 0 && code < 4) shift1[code] = delay * 1e12;
        else if (index == 2 && code >= 0 && code < 4) shift2[code] = delay * 1e12;
        else $fatal(1, "ser2to1_pe: weight row out of range: %s", line);
        seen[index == 0 ? code : 4 * index + 4 + code] = 1'b1;
      end
    end
    $fclose(fd);
    if (seen !== 16'hffff) $fatal(1, "ser2to1_pe: weight rows missing (found %b)", seen);
    if (timed !== 16'hffff) $fatal(1, "ser2to1_pe: latency rows missing (found %b)", timed);
    main = 1'b0;
    mainb = 1'b1;
    post = 1'b0;
    postb = 1'b1;
  end

  // LAUNCH
  // The delay covers the whole launch, and post follows main's edge by its measured lag. The latency
  // at zero weights depends on the history through TCK too, as the stage's own ISI does.
  task automatic launch(input logic bit_in, input logic even_bit);
    logic d0, rising;
    logic [2:0] tck;
    real delay;
    d0 = bit_in === 1'b1;
    tck = 3'b000;
    if (d0 != history[0])
      tck = {d0 == history[3], d0 == history[2], d0 == history[1]};  // TCK[2:0]
    rising = d0 != history[0] ? d0 : history[0];
    delay = latency[8 * rising + tck] + (even_bit ? phase / 2.0 : -phase / 2.0);
    delay += (tck[0] ? shift0[$countones(w0e)] : 0.0) + (tck[1] ? shift1[$countones(w1e)] : 0.0)
           + (tck[2] ? shift2[$countones(w2e)] : 0.0);
    main  <= #(delay) d0;
    mainb <= #(delay) !d0;
    if (d0 == history[0])
      delay = (history[0] ? hold_rise : hold_fall) + (even_bit ? phase / 2.0 : -phase / 2.0);
    else
      delay += history[0] ? post_rise : post_fall;
    // post's mux shares charge by its own same-phase previous bit, as main's does on TCK[0]
    if (history[0] == history[2]) delay += post_same;
    post  <= #(delay) history[0];
    postb <= #(delay) !history[0];
    history = {history[2:0], d0};
  endtask

  // EVEN ON CK8 RISING, ODD ON CK8 FALLING
  // Each bit leaves one and a half (even) or two (odd) periods after ck8 falling took it in.
  always @(posedge ck8) launch(pair1[0], 1'b1);

  always @(posedge ck8b) begin
    launch(pair1[1], 1'b0);
    pair1 = pair0;
    pair0 = {odd === 1'b1, even === 1'b1};
  end

endmodule

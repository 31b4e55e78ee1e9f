// Clock buffer with the idle gate.
`timescale 1ps/1fs
module clkbuf (
  input  logic ck8_in,
  input  logic ck4_in,
  input  logic ck2_in,
  input  logic lane_en,
  output logic ck8,
  output logic ck8b,
  output logic ck4,
  output logic ck4b,
  output logic ck2,
  output logic ck2b,
  output logic ck2_word    // never gated: ser16to8 and the word clock
);

  real delay;
  logic ck8_buf = 1'b0, ck4_buf = 1'b0, ck2_buf = 1'b0;
  logic en8 = 1'b0, en4 = 1'b0, en2 = 1'b0;
  logic open8 = 1'b0, open4 = 1'b0, open2 = 1'b0;

  initial delay = model_file::value("clkbuf_delay") * 1e12;

  // BUFFER DELAY
  always @(ck8_in) ck8_buf <= #(delay) ck8_in;
  always @(ck4_in) ck4_buf <= #(delay) ck4_in;
  always @(ck2_in) ck2_buf <= #(delay) ck2_in;

  // IDLE GATE
  // lane_en comes from the word clock, so each domain retimes it on its own rising edge and a
  // latch open while the clock is low passes it on; a gated clock stops low, its complement high.
  always @(posedge ck8_buf) en8 <= lane_en === 1'b1;
  always @(posedge ck4_buf) en4 <= lane_en === 1'b1;
  always @(posedge ck2_buf) en2 <= lane_en === 1'b1;
  always @(ck8_buf or en8) if (!ck8_buf) open8 = en8;
  always @(ck4_buf or en4) if (!ck4_buf) open4 = en4;
  always @(ck2_buf or en2) if (!ck2_buf) open2 = en2;

  assign ck8 = ck8_buf & open8;
  assign ck8b = ~ck8;
  assign ck4 = ck4_buf & open4;
  assign ck4b = ~ck4;
  assign ck2 = ck2_buf & open2;
  assign ck2b = ~ck2;
  assign ck2_word = ck2_buf;

endmodule

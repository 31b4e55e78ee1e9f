// Real-number model of the Dhape lane with its bench clocks, channel, receiver and calibration bridge.
`timescale 1ps/1fs
module lane_model #(
  parameter real RREF_OHM = 100.0,   // off-chip reference resistor
  parameter real CMP_OFFSET_V = 0.0, // StrongARM input offset
  parameter int  CMP_STUCK = -1,     // -1 working, 0 or 1 stuck at that value
  parameter int  N = 150             // trim units, and the top code
) (
  output logic         clk,
  input  logic         rst_n,
  input  logic [15:0]  word,
  output logic [15:0]  rx_word,
  output logic         rx_valid,
  output logic [7:0]   rx_margin,
  output logic         margin_valid,
  output logic         bc_out,         // far end's back-channel frames
  output logic         cmp_out,
  input  logic         cmp_clk,
  input  logic         cal_en,
  input  logic         cal_leg,
  input  logic         cal_swap,
  input  logic [N-1:0] cal_pu,
  input  logic [N-1:0] cal_pd,
  input  logic [15:0]  ps,
  input  logic [N-1:0] pu,
  input  logic [N-1:0] pd,
  input  logic [6:0]   w0e,
  input  logic [2:0]   w1e,
  input  logic [2:0]   w2e,
  input  logic         lane_en
);

  localparam real FIRST_EDGE = 100.0;  // ps, first rising edge of every bench clock

  logic power_on_n = 1'b0;

  logic ck8_in = 1'b0, ck4_in = 1'b0, ck2_in = 1'b0;
  logic ck8, ck8b, ck4, ck4b, ck2, ck2b, ck2_word;
  logic [7:0] data;
  logic even, odd, main, mainb, post, postb;
  real padp, padn, rref_a, rref_b;

  // BENCH CLOCKS
  // 8, 4 and 2 GHz with their rising edges aligned
  initial begin
    #(FIRST_EDGE);
    forever begin ck8_in = 1'b1; #62.5; ck8_in = 1'b0; #62.5; end
  end
  initial begin
    #(FIRST_EDGE);
    forever begin ck4_in = 1'b1; #125.0; ck4_in = 1'b0; #125.0; end
  end
  initial begin
    #(FIRST_EDGE);
    forever begin ck2_in = 1'b1; #250.0; ck2_in = 1'b0; #250.0; end
  end

  // POWER-ON RESET
  // ser16to8 divides the word clock from CK2, so it is reset once at power-up only: the word clock
  // then runs through every later reset of the logic, as a clock that is never gated must. The reset
  // is held over the first CK2 edge, because a level set at time zero is no edge.
  initial #(FIRST_EDGE + 200.0) power_on_n = 1'b1;

  // DATA PATH
  clkbuf clocks (
    .ck8_in(ck8_in), .ck4_in(ck4_in), .ck2_in(ck2_in), .lane_en(lane_en),
    .ck8(ck8), .ck8b(ck8b), .ck4(ck4), .ck4b(ck4b), .ck2(ck2), .ck2b(ck2b), .ck2_word(ck2_word)
  );

  ser16to8 ser16 (.clk2(ck2_word), .rst_n(power_on_n), .word(word), .data(data), .clk_word(clk));

  ser8to2 ser8 (.d(data), .ck2(ck2), .ck2b(ck2b), .ck4(ck4), .ck4b(ck4b), .even(even), .odd(odd));

  ser2to1_pe stage (
    .even(even), .odd(odd), .ck8(ck8), .ck8b(ck8b), .w0e(w0e), .w1e(w1e), .w2e(w2e),
    .main(main), .mainb(mainb), .post(post), .postb(postb)
  );

  sst_driver #(.N(N)) driver (
    .main(main), .mainb(mainb), .post(post), .postb(postb), .ps(ps), .pu(pu), .pd(pd),
    .padp(padp), .padn(padn)
  );

  // CHANNEL AND BENCH RECEIVER
  // The receiver reads the far end through link.far_end(t), because a real port carries one value at a time.
  channel link (.inp(padp), .inn(padn));

  logic       report_valid;
  logic [7:0] report_margin;

  rx receiver (
    .clk(clk), .rst_n(rst_n), .rx_word(rx_word), .rx_valid(rx_valid), .rx_margin(rx_margin),
    .margin_valid(margin_valid), .report_valid(report_valid), .report_margin(report_margin)
  );

  // BACK-CHANNEL
  bc_tx far_end (
    .clk(clk), .rst_n(rst_n), .report_valid(report_valid), .report_margin(report_margin), .bc_out(bc_out)
  );

  // CALIBRATION
  zcal #(.N(N), .RREF_OHM(RREF_OHM), .OFFSET_V(CMP_OFFSET_V), .STUCK(CMP_STUCK)) calibration (
    .cal_pu(cal_pu), .cal_pd(cal_pd), .cal_en(cal_en), .cal_leg(cal_leg), .cal_swap(cal_swap),
    .cmp_clk(cmp_clk), .cmp_out(cmp_out), .rref_a(rref_a), .rref_b(rref_b)
  );

endmodule

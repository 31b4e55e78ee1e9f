// dhape_ctrl calibrating the replica legs of the zcal block, as one block for co-simulation in ngspice.
`timescale 1ps/1ps
module zcal_ctrl #(
  // At CMP_DIV = 2 cmp_clk is high for one word clock and low for one, so the replica and the reference
  // dividers have 1 ns to settle after each code change. Their slowest time constant is tens of
  // picoseconds, and the bench fails on any decision that leaves a search on a rail.
  parameter int CMP_DIV = 2,
  // pace windows, in ps of the deck's time
  parameter int FIRST_EDGE_PS = 500,
  parameter int CLOCK_PS      = 1000,
  parameter int LAG_PS        = 20,     // d_cosim's delay on every output
  parameter int PACE_PS       = 10,
  parameter int PACE_SPAN_PS  = 300,
  parameter int REGEN_PACE_PS = 5,
  parameter int REGEN_FROM_PS = 30,
  parameter int REGEN_TO_PS   = 150
) (
  input  logic [2:0]  in,      // {rst_n, clk, cmp_out}
  output logic [31:0] out00,   // {26 zeros, pace, ended, cmp_clk, cal_en, cal_leg, cal_swap}
  output logic [31:0] out01,   // cal_pu[31:0]
  output logic [31:0] out02,   // cal_pu[63:32]
  output logic [31:0] out03,   // cal_pu[95:64]
  output logic [31:0] out04,   // cal_pu[127:96]
  output logic [31:0] out05,   // {10 zeros, cal_pu[149:128]}
  output logic [31:0] out06,   // cal_pd[31:0]
  output logic [31:0] out07,   // cal_pd[63:32]
  output logic [31:0] out08,   // cal_pd[95:64]
  output logic [31:0] out09,   // cal_pd[127:96]
  output logic [31:0] out10    // {10 zeros, cal_pd[149:128]}
);

  localparam logic [3:0]  CTRL = 4'd0, STATUS = 4'd4;
  localparam logic [15:0] ENABLE = 16'h01, START = 16'h02;
  localparam logic [2:0]  S_CAL_UP = 3'd1, S_CAL_DOWN = 3'd2, S_ERROR = 3'd6;

  logic         rst_n, clk, cmp_out;
  logic         psel, penable, pwrite;
  logic [3:0]   paddr;
  logic [15:0]  pwdata, prdata, word;
  logic         cmp_clk, cal_en, cal_leg, cal_swap, lane_en;
  logic         leaving, ended, pace;
  logic [149:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;

  assign {rst_n, clk, cmp_out} = in;
  // No port is wider than 32 bits, because d_cosim in ngspice 45 passes only the low 32 bits of a wider
  // port and hangs when a bit above them changes. vlnggen reorders ports, so their names sort in the
  // order of declaration, two digits each.
  assign out00 = {26'd0, pace, ended, cmp_clk, cal_en, cal_leg, cal_swap};
  assign {out05, out04, out03, out02, out01} = {10'd0, cal_pu};
  assign {out10, out09, out08, out07, out06} = {10'd0, cal_pd};

  dhape_ctrl #(.CMP_DIV(CMP_DIV)) ctrl (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .word,
    .rx_word ('0), .rx_valid (1'b0), .rx_margin ('0), .margin_valid (1'b0), .bc_in (1'b1),
    .cmp_out, .cmp_clk, .cal_en, .cal_leg, .cal_swap, .cal_pu, .cal_pd,
    .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  // START WRITE
  // CTRL gets enable and start in one write, two word clocks after the reset is released.
  logic [2:0] cycle;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle   <= '0;
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
      paddr   <= STATUS;
      pwdata  <= '0;
    end else begin
      if (cycle != 3'd7) cycle <= cycle + 1'b1;
      psel    <= cycle == 3'd2 || cycle == 3'd3;
      penable <= cycle == 3'd3;
      pwrite  <= cycle == 3'd2 || cycle == 3'd3;
      paddr   <= cycle == 3'd2 || cycle == 3'd3 ? CTRL : STATUS;
      pwdata  <= cycle == 3'd2 || cycle == 3'd3 ? ENABLE | START : '0;
    end
  end

  // SEARCH REPORT
  // The bench reads these lines: each search, each kept code, then the end state with ZCODE and STATUS
  // one word clock after calibration ends, once the registers hold the result. cal_error is printed as
  // rail, because the bench fails any ngspice log that holds the word error. ended rises with the end
  // line, and the bench stops the transient on it.
  initial ended = 1'b0;

  always @(posedge clk) begin
    if (ctrl.search_end && !ctrl.rail)
      $display("zcal search leg=%0d swap=%0d code=%0d", ctrl.cal_leg, ctrl.cal_swap, ctrl.decided);
    if (ctrl.rail)
      $display("zcal rail leg=%0d swap=%0d code=%0d", ctrl.cal_leg, ctrl.cal_swap, ctrl.decided);
    if (ctrl.kept && ctrl.state_next != S_ERROR)
      $display("zcal kept leg=%0d code=%0d", ctrl.state == S_CAL_DOWN, ctrl.kept_code);
    if (leaving)
      $display("zcal end state=%0d zp=%0d zn=%0d rail=%0d timeout=%0d", ctrl.state, ctrl.zp, ctrl.zn,
               ctrl.cal_error, ctrl.timeout);
    leaving <= (ctrl.state == S_CAL_UP || ctrl.state == S_CAL_DOWN) && ctrl.state_next != ctrl.state
               && ctrl.state_next != S_CAL_DOWN;
    if (leaving) ended <= 1'b1;
  end

  // PACE LINE
  // Each toggle of pace reaches the deck LAG_PS later and puts a breakpoint in the analog solver. pace
  // toggles every PACE_PS through PACE_SPAN_PS after each edge where the codes, cal_swap, cal_leg or cal_en
  // change, and every REGEN_PACE_PS from REGEN_FROM_PS to REGEN_TO_PS after each edge where cmp_clk rises.
  // The first toggles fall before the logic sees its edge, so each edge's windows are set at the falling
  // clock before it, from the state that decides that edge. rise_next follows dhape_ctrl's divider.
  logic change_next, rise_next;
  int   next_edge;

  initial pace = 1'b0;

  assign change_next = ctrl.enter || ctrl.tick;
  assign rise_next   = ctrl.searching && !ctrl.cmp_clk
                       && !(ctrl.enter && (ctrl.state_next == S_CAL_UP || ctrl.state_next == S_CAL_DOWN))
                       && (ctrl.div_count == CMP_DIV - 1 || ctrl.div_count < CMP_DIV / 2 - 1);

  task automatic pace_edge(int at, bit change, bit rise);
    for (int offset = REGEN_PACE_PS; offset <= PACE_SPAN_PS; offset += REGEN_PACE_PS)
      if ((change && offset % PACE_PS == 0)
          || (rise && offset >= REGEN_FROM_PS && offset <= REGEN_TO_PS)) begin
        #(at + offset - LAG_PS - $time);
        pace = !pace;
      end
  endtask

  // read after every update on the falling clock
  always @(negedge clk) begin
    #1;
    next_edge = FIRST_EDGE_PS + CLOCK_PS * (($time - FIRST_EDGE_PS) / CLOCK_PS + 1);
    if (rst_n && (change_next || rise_next))
      fork
        pace_edge(next_edge, change_next, rise_next);
      join_none
  end

endmodule

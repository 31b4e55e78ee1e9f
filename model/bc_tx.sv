// Far end's back-channel framer, sending its margin report at the end of every window.
`timescale 1ps/1fs
module bc_tx (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       report_valid,
  input  logic [7:0] report_margin,
  output logic       bc_out
);

  localparam int WINDOW     = 96;  // word clocks a measurement window
  localparam int BIT_CLOCKS = 4;   // word clocks a bit
  localparam int FRAME_BITS = 12;

  // FAULTS
  // Plusargs, all off by default:
  //   +bc_glitch=N        in every Nth window the line inverted for one clock of the frame and one of the
  //                       gap after it, one clock later each time, so 48 such windows put a glitch on
  //                       every clock of a frame and of the gap before it
  //   +bc_flip=N          one bit of every Nth frame inverted, valid to stop, the bit drawn from the seed
  //   +bc_drop_start=N    the start bit of every Nth frame sent high
  //   +bc_hold_high=K     the line held high from window K on
  //   +bc_hold_low=K      the line held low from window K on
  //   +bc_seed=S          seed of the flipped bits, 1 unless given
  int glitch_every = 0, flip_every = 0, drop_every = 0, hold_high_from = -1, hold_low_from = -1;
  int seed = 1;

  initial begin
    void'($value$plusargs("bc_glitch=%d", glitch_every));
    void'($value$plusargs("bc_flip=%d", flip_every));
    void'($value$plusargs("bc_drop_start=%d", drop_every));
    void'($value$plusargs("bc_hold_high=%d", hold_high_from));
    void'($value$plusargs("bc_hold_low=%d", hold_low_from));
    void'($value$plusargs("bc_seed=%d", seed));
  end

  // FRAMER
  int   position;                // word clock within the window, frame first
  int   windows;                 // windows ended since reset
  logic [FRAME_BITS-1:0] frame;  // start bit first
  bit   sending;
  logic line, glitch;

  always_ff @(posedge clk or negedge rst_n) begin
    logic [FRAME_BITS-1:0] next;
    int flipped;
    if (!rst_n) begin
      position <= 0;
      windows  <= 0;
      frame    <= '1;
      sending  <= 1'b0;
    end else begin
      if (position == WINDOW - 1) begin
        position <= 0;
        windows  <= windows + 1;
        next     = {1'b1, ~^{report_margin, report_valid}, report_margin, report_valid, 1'b0};
        if (flip_every > 0 && (windows + 1) % flip_every == 0) begin
          flipped = 1 + {$random(seed)} % (FRAME_BITS - 1);
          next[flipped] = ~next[flipped];
        end
        if (drop_every > 0 && (windows + 1) % drop_every == 0) next[0] = 1'b1;
        frame    <= next;
        sending  <= 1'b1;
      end else begin
        position <= position + 1;
        if (position == FRAME_BITS * BIT_CLOCKS - 1) sending <= 1'b0;
      end
    end
  end

  assign glitch = glitch_every > 0 && windows % glitch_every == 0
                  && position % (WINDOW / 2) == windows / glitch_every % (WINDOW / 2);

  always_comb begin
    line = 1'b1;
    if (sending) line = frame[position / BIT_CLOCKS];
    if (glitch) line = ~line;
    if (hold_high_from >= 0 && windows >= hold_high_from) line = 1'b1;
    if (hold_low_from >= 0 && windows >= hold_low_from) line = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) bc_out <= 1'b1;
    else        bc_out <= line;
  end

endmodule

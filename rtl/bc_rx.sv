// Receiver of the far end's margin frames on the back-channel line.
module bc_rx #(
  parameter int BIT_CLOCKS = 4,   // word clocks a bit
  parameter int ARM_CLOCKS = 40   // high line that arms the start detector
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       line,
  output logic       report,
  output logic [7:0] margin,      // zero when the report's valid bit is clear
  output logic       dropped
);

  localparam int FRAME_BITS   = 12;
  localparam int FRAME_CLOCKS = FRAME_BITS * BIT_CLOCKS;
  localparam int CLOCK_BITS   = $clog2(FRAME_CLOCKS);
  localparam int ARM_BITS     = $clog2(ARM_CLOCKS + 1);

  // SYNCHRONISER
  logic [1:0] sync;
  logic       sample;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b11;
    else        sync <= {sync[0], line};
  end

  assign sample = sync[1];

  // MAJORITY OF THREE
  logic [1:0] earlier;
  logic       voted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) earlier <= 2'b11;
    else        earlier <= {earlier[0], sample};
  end

  assign voted = (earlier[0] & earlier[1]) | (earlier[0] & sample) | (earlier[1] & sample);

  // START DETECTOR
  // The high line is counted on the voted samples, so a one-clock glitch in the gap costs a dropped
  // frame of its own but leaves the detector armed for the real frame behind it.
  logic [ARM_BITS-1:0] high_clocks;
  logic                armed, framing, begin_frame;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                      high_clocks <= '0;
    else if (!voted)                                 high_clocks <= '0;
    else if (high_clocks != ARM_BITS'(ARM_CLOCKS))   high_clocks <= high_clocks + 1'b1;
  end

  assign armed       = high_clocks == ARM_BITS'(ARM_CLOCKS);
  assign begin_frame = !framing && armed && !sample;

  // BIT DECISIONS
  // The first low sample is clock 0 of the start bit, and each bit is the majority of its clocks 1 to 3.
  logic [CLOCK_BITS-1:0] clock;
  logic                  decide, last_bit;
  logic [3:0]            bit_index;
  logic [9:0]            data;  // valid, margin LSB first, parity

  assign decide    = framing && clock % CLOCK_BITS'(BIT_CLOCKS) == CLOCK_BITS'(BIT_CLOCKS - 1);
  assign bit_index = 4'(clock / CLOCK_BITS'(BIT_CLOCKS));
  assign last_bit  = bit_index == 4'(FRAME_BITS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      framing <= 1'b0;
      clock   <= '0;
      data    <= '0;
      report  <= 1'b0;
      margin  <= '0;
      dropped <= 1'b0;
    end else begin
      report  <= 1'b0;
      dropped <= 1'b0;

      if (begin_frame) begin
        framing <= 1'b1;
        clock   <= CLOCK_BITS'(1);
      end else if (framing) begin
        clock <= clock + 1'b1;
        if (decide) begin
          if (bit_index == 4'd0 && voted) begin
            framing <= 1'b0;
            dropped <= 1'b1;
          end else if (last_bit) begin
            framing <= 1'b0;
            if (voted && ^data) begin
              report <= 1'b1;
              margin <= data[0] ? data[8:1] : 8'd0;
            end else begin
              dropped <= 1'b1;
            end
          end else if (bit_index != 4'd0) begin
            data <= {voted, data[9:1]};
          end
        end
      end
    end
  end

endmodule

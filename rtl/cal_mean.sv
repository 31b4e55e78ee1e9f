// Kept trim code from the two swapped searches, the geometric mean of their midpoints in conductance.
module cal_mean #(
  parameter int K = 56,
  parameter int N = 150
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] first,
  input  logic [7:0] second,
  output logic       done,
  output logic [7:0] code
);

  localparam int AW = $clog2(2 * (K + N) + 2);  // bits of 2 (K + code) + 1
  localparam int PW = 2 * AW;

  typedef enum logic [1:0] {WAIT, MULTIPLY, ROOT, ROUND} phase_t;

  phase_t        phase;
  logic [AW-1:0] multiplier;
  logic [PW-1:0] shifted;      // multiplicand, then the trial bit of the root
  logic [PW-1:0] accumulator;  // product, then the remainder
  logic [PW-1:0] root;
  logic [PW-1:0] trial;

  assign trial = root + shifted;

  // SHIFT-AND-ADD PRODUCT, THEN DIGIT-BY-DIGIT ROOT
  // A search ends on the code just below balance, so each code c stands for its midpoint c + 1/2,
  // and the product is taken in half units: (2 (K + c0) + 1) (2 (K + c1) + 1).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= WAIT;
      multiplier  <= '0;
      shifted     <= '0;
      accumulator <= '0;
      root        <= '0;
      done        <= 1'b0;
      code        <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        WAIT: if (start) begin
          shifted     <= PW'(2 * (K + first) + 1);
          multiplier  <= AW'(2 * (K + second) + 1);
          accumulator <= '0;
          phase       <= MULTIPLY;
        end

        MULTIPLY: begin
          if (multiplier[0]) accumulator <= accumulator + shifted;
          shifted    <= shifted << 1;
          multiplier <= multiplier >> 1;
          if (multiplier <= 1) begin
            shifted <= PW'(1) << (PW - 2);
            root    <= '0;
            phase   <= ROOT;
          end
        end

        ROOT: begin
          if (accumulator >= trial) begin
            accumulator <= accumulator - trial;
            root        <= (root >> 1) + shifted;
          end else begin
            root <= root >> 1;
          end
          shifted <= shifted >> 2;
          if (shifted == 1) phase <= ROUND;
        end

        // root is in half units, so halving it with rounding gives K + c
        ROUND: begin
          code  <= 8'(((root + 1) >> 1) - PW'(K));
          done  <= 1'b1;
          phase <= WAIT;
        end
      endcase
    end
  end

endmodule

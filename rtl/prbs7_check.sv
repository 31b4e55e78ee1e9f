// Self-synchronising PRBS7 checker of the received words.
module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [15:0] rx_word,
  input  logic        rx_valid,
  output logic        in_sync,
  output logic [7:0]  errors      // errored words since sync was gained, saturating
);

  logic [6:0]  seed;              // last seven bits, newest in bit 0
  logic [1:0]  error_run;
  logic [15:0] expected;

  function automatic logic [15:0] predict(input logic [6:0] state);
    logic [6:0] lfsr;
    lfsr = state;
    for (int i = 0; i < 16; i++) begin
      predict[i] = lfsr[6] ^ lfsr[5];
      lfsr       = {lfsr[5:0], predict[i]};
    end
  endfunction

  function automatic logic [6:0] tail(input logic [15:0] bits);
    for (int i = 0; i < 7; i++) tail[i] = bits[15 - i];
  endfunction

  assign expected = predict(seed);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seed      <= '0;
      in_sync   <= 1'b0;
      error_run <= '0;
      errors    <= '0;
    end else if (clear) begin
      seed      <= '0;
      in_sync   <= 1'b0;
      error_run <= '0;
      errors    <= '0;
    end else if (rx_valid) begin
      if (!in_sync) begin
        // An all-zero seed predicts all-zero words, which a stopped lane also sends, so it never gains sync.
        seed <= tail(rx_word);
        if (seed != '0 && rx_word == expected) begin
          in_sync   <= 1'b1;
          error_run <= '0;
          errors    <= '0;
        end
      end else if (rx_word == expected) begin
        seed      <= tail(expected);
        error_run <= '0;
      end else begin
        if (errors != '1) errors <= errors + 1'b1;
        if (error_run == 2'd3) begin
          in_sync   <= 1'b0;
          seed      <= tail(rx_word);
          error_run <= '0;
        end else begin
          seed      <= tail(expected);
          error_run <= error_run + 1'b1;
        end
      end
    end
  end

endmodule

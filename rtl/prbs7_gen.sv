// PRBS7 source of 16-bit words, first bit in word[0].
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  logic [6:0] state;

  // SIXTEEN LFSR STEPS A WORD
  function automatic logic [22:0] step16(input logic [6:0] seed);
    logic [6:0]  lfsr;
    logic [15:0] bits;
    lfsr = seed;
    for (int i = 0; i < 16; i++) begin
      bits[i] = lfsr[6] ^ lfsr[5];
      lfsr    = {lfsr[5:0], bits[i]};
    end
    return {lfsr, bits};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 7'h7f;
      word  <= '0;
    end else begin
      {state, word} <= step16(state);
    end
  end

endmodule

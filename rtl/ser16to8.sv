// 16:8 serialiser on the 2 GHz clock, with the word clock divided from it.
module ser16to8 (
  input  logic        clk2,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [7:0]  data,
  output logic        clk_word
);

  logic [7:0] upper;

  // word[7:0] goes out first, on the edge that raises clk_word
  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n) begin
      clk_word <= 1'b0;
      upper    <= '0;
      data     <= '0;
    end else begin
      clk_word <= ~clk_word;
      if (!clk_word) begin
        data  <= word[7:0];
        upper <= word[15:8];
      end else begin
        data <= upper;
      end
    end
  end

endmodule

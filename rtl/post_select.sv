// De-emphasis code to the driver's post segment selects.
module post_select (
  input  logic [2:0]  deemph,
  output logic [15:0] ps
);

  logic [15:0] row;  // segment 0 in the leftmost bit

  always_comb begin
    case (deemph)
      3'd0:    row = 16'b0000000000000000;
      3'd1:    row = 16'b0100000000000000;
      3'd2:    row = 16'b0011000000000000;
      3'd3:    row = 16'b0100100000010000;
      3'd4:    row = 16'b0000111100000000;
      // A half-unit tie at the register code goes to the heavier post, as the post legs run weak on steady bits.
      3'd5:    row = 16'b0010000110000110;
      3'd6:    row = 16'b0011001111000000;
      default: row = 16'b0101010110101000;
    endcase
    for (int s = 0; s < 16; s++) ps[s] = row[15 - s];
  end

endmodule

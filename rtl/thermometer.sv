// Thermometer decoder from a code to its unit enables.
module thermometer #(
  parameter int CODE_BITS = 8,
  parameter int UNITS     = 150
) (
  input  logic [CODE_BITS-1:0] code,
  output logic [UNITS-1:0]     units
);

  always_comb begin
    for (int u = 0; u < UNITS; u++) units[u] = (u < code);
  end

endmodule

// 8:2 CMOS serialiser: 8:4 latches and muxes on ck2, 4:2 on ck4, as in the transistor netlist.
`timescale 1ps/1fs
module ser8to2 (
  input  logic [7:0] d,
  input  logic       ck2,
  input  logic       ck2b,
  input  logic       ck4,
  input  logic       ck4b,
  output logic       even,
  output logic       odd
);

  real delay;
  logic m6 = 0, s6 = 0, l2 = 0, m4 = 0, s4 = 0, l0 = 0;
  logic m7 = 0, s7 = 0, l3 = 0, m5 = 0, s5 = 0, l1 = 0;
  logic mea = 0, sea = 0, leb = 0, moa = 0, soa = 0, lob = 0;
  logic even_a, even_b, odd_a, odd_b, even_mux, odd_mux;

  initial begin
    delay = model_file::value("ser8to2_delay") * 1e12;
    even = 1'b0;
    odd = 1'b0;
  end

  // 8:4 ON CK2
  // Latches are transparent while their enable is high; a master-slave pair takes d at ck2 falling.
  always @(ck2 or d) if (ck2) begin m6 = d[6]; m4 = d[4]; m7 = d[7]; m5 = d[5]; end
  always @(ck2 or d) if (ck2) begin l2 = d[2]; l0 = d[0]; l3 = d[3]; l1 = d[1]; end
  always @(ck2 or m6 or m4 or m7 or m5) if (!ck2) begin s6 = m6; s4 = m4; s7 = m7; s5 = m5; end
  assign even_a = ck2 ? s6 : l2;
  assign even_b = ck2 ? s4 : l0;
  assign odd_a  = ck2 ? s7 : l3;
  assign odd_b  = ck2 ? s5 : l1;

  // 4:2 ON CK4
  always @(ck4 or even_a or odd_a) if (ck4) begin mea = even_a; moa = odd_a; end
  always @(ck4 or even_b or odd_b) if (ck4) begin leb = even_b; lob = odd_b; end
  always @(ck4 or mea or moa) if (!ck4) begin sea = mea; soa = moa; end
  assign even_mux = ck4 ? sea : leb;
  assign odd_mux  = ck4 ? soa : lob;

  // OUTPUT DELAY
  always @(even_mux) even <= #(delay) even_mux;
  always @(odd_mux) odd <= #(delay) odd_mux;

endmodule

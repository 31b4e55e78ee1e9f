// Static code lines of dhape_ctrl for each code set of a file, for the benches' code wrappers.
`timescale 1ps/1ps
module logic_codes;

  logic         clk = 1'b0, rst_n = 1'b0;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]   paddr = '0;
  logic [15:0]  pwdata = '0, prdata, word;
  logic         cmp_clk, cal_en, cal_leg, cal_swap, lane_en;
  logic [149:0] cal_pu, cal_pd, pu, pd;
  logic [15:0]  ps;
  logic [6:0]   w0e;
  logic [2:0]   w1e, w2e;

  dhape_ctrl dut (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .word,
    .rx_word (16'd0), .rx_valid (1'b0), .rx_margin (8'd0), .margin_valid (1'b0), .bc_in (1'b1), .cmp_out (1'b0),
    .cmp_clk, .cal_en, .cal_leg, .cal_swap, .cal_pu, .cal_pd, .ps, .pu, .pd, .w0e, .w1e, .w2e, .lane_en
  );

  always #500 clk = ~clk;

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial begin
    string path;
    int file, count, deemph, w0, w1, w2, zp, zn;
    if (!$value$plusargs("codes=%s", path)) begin
      $display("error: no +codes=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $fatal(1);
    end
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // one line of six codes a set, each written through the register port
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %d %d %d %d %d\n", deemph, w0, w1, w2, zp, zn);
      if (count != 6) begin
        if (count <= 0 && $feof(file)) break;
        $display("error: unreadable code line in %s", path);
        $fatal(1);
      end
      write_reg(4'd1, 16'(deemph));
      write_reg(4'd2, 16'({w2[1:0], w1[1:0], w0[2:0]}));
      write_reg(4'd3, {zn[7:0], zp[7:0]});
      @(negedge clk);
      $display("codes %0d %0d %0d %0d %0d %0d ps=%b pu=%b pd=%b w0e=%b w1e=%b w2e=%b",
               deemph, w0, w1, w2, zp, zn, ps, pu, pd, w0e, w1e, w2e);
    end
    $display("end of codes");
    $finish;
  end

endmodule

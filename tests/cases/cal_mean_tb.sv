// cal_mean over every pair of search codes, one line a pair.
`timescale 1ps/1ps
module cal_mean_tb #(
  parameter int K = 56,
  parameter int N = 150
);

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, done;
  logic [7:0] first, second, code;
  int         clocks;

  cal_mean #(.K(K), .N(N)) dut (.clk, .rst_n, .start, .first, .second, .done, .code);

  always #500 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int a = 0; a <= N; a++) begin
      for (int b = 0; b <= N; b++) begin
        first = 8'(a);
        second = 8'(b);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        clocks = 1;
        while (!done && clocks < 100) begin
          @(negedge clk);
          clocks++;
        end
        $display("mean %0d %0d %0d %0d", a, b, done ? int'(code) : -1, clocks);
      end
    end
    $display("end of pairs");
    $finish;
  end

endmodule

// Frames of every report, clean and with one fault each, into the back-channel receiver.
`timescale 1ps/1ps
module bc_rx_tb;

  localparam int BIT_CLOCKS = 4;
  localparam int GAP = 48;  // idle clocks before each frame, as between the far end's frames

  logic       clk = 1'b0, rst_n = 1'b0, line = 1'b1;
  logic       report, dropped;
  logic [7:0] margin;

  bc_rx dut (.clk, .rst_n, .line, .report, .margin, .dropped);

  always #500 clk = ~clk;

  int reports, drops, last_margin;
  int values[4] = '{0, 102, 170, 255};  // margins of the flipped and glitched frames

  always @(posedge clk) begin
    if (report) begin
      reports++;
      last_margin = margin;
    end
    if (dropped) drops++;
  end

  // One frame after its gap, the line inverted for one clock at glitch (counted from the gap's start),
  // frame bit flip inverted, and the start bit sent high on drop_start. A second gap lets it settle.
  task automatic send(input bit valid, input int value, input string fault, input bit drop_start, input int flip,
                      input int glitch);
    logic [11:0] frame;
    frame = {1'b1, ~^{8'(value), valid}, 8'(value), valid, 1'b0};
    if (drop_start) frame[0] = 1'b1;
    if (flip >= 0) frame[flip] = ~frame[flip];
    reports = 0;
    drops = 0;
    last_margin = -1;
    for (int clock = 0; clock < 2 * GAP + 12 * BIT_CLOCKS; clock++) begin
      @(negedge clk);
      line = clock >= GAP && clock < GAP + 12 * BIT_CLOCKS ? frame[(clock - GAP) / BIT_CLOCKS] : 1'b1;
      if (clock == glitch) line = ~line;
    end
    $display("frame %0d %0d %s %0d reports %0d margin %0d dropped %0d", valid, value, fault,
             flip >= 0 ? flip : glitch, reports, last_margin, drops);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (GAP) @(negedge clk);
    for (int valid = 0; valid < 2; valid++)
      for (int value = 0; value < 256; value++) begin
        send(valid, value, "clean", 0, -1, -1);
        send(valid, value, "drop_start", 1, -1, -1);
      end
    foreach (values[k]) begin
      for (int bit_index = 1; bit_index < 12; bit_index++) send(1, values[k], "flip", 0, bit_index, -1);
      for (int clock = 0; clock < 2 * GAP; clock++) send(1, values[k], "glitch", 0, -1, clock);
    end
    $display("end of frames");
    $finish;
  end

endmodule

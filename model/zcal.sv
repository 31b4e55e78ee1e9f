// Impedance calibration bridge: pull-up replica, reference resistor and pull-down replica, with a StrongARM.
`timescale 1ps/1fs
module zcal #(
  parameter int  N        = 150,    // trim units, and the top code
  parameter real RREF_OHM = 100.0,
  parameter real OFFSET_V = 0.0,
  parameter int  STUCK    = -1
) (
  input  logic [N-1:0] cal_pu,
  input  logic [N-1:0] cal_pd,
  input  logic         cal_en,
  input  logic         cal_leg,
  input  logic         cal_swap,
  input  logic         cmp_clk,
  output logic         cmp_out,
  output real          rref_a,   // X, between the pull-up replica and the reference resistor
  output real          rref_b    // Z, between the reference resistor and the pull-down replica
);

  real vdd, rref;
  real z_up [0:N];     // replica leg impedance at the driver's operating drop of about vdd/4
  real z_down [0:N];
  real inp, inn;
  logic outn;

  // PARAMETERS
  initial begin
    int fd, code;
    string line, word;
    real up, down;
    bit [N:0] seen;
    seen = '0;
    vdd = model_file::value("vdd");
    rref = model_file::setting("rref_ohm", RREF_OHM);
    fd = model_file::open();
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0 && $sscanf(line, "%s %d %f %f", word, code, up, down) == 4 && word == "z") begin
        if (code < 0 || code > N || up <= 0.0 || down <= 0.0)
          $fatal(1, "zcal: impedance row out of range: %s", line);
        z_up[code] = up;
        z_down[code] = down;
        seen[code] = 1'b1;
      end
    end
    $fclose(fd);
    if (~seen != '0) $fatal(1, "zcal: impedance rows missing for some codes");
    rref_a = 0.0;
    rref_b = 0.0;
    inp = 0.0;
    inn = 0.0;
  end

  // BRIDGE
  // The divider taps draw under 0.5% of the leg current and are left out. The swap switch sits
  // ahead of the comparator, so its offset cancels over the two searches. The logic holds both
  // replicas at the searched code, so near balance each carries about vdd/4, where the driver DC
  // bench measures the impedances of the table.
  always @(cal_pu or cal_pd or cal_en or cal_leg or cal_swap) begin
    real current, x, z, sense, reference;
    if (cal_en === 1'b1 && ^{cal_pu, cal_pd, cal_leg, cal_swap} !== 1'bx) begin
      current = vdd / (z_up[$countones(cal_pu)] + rref + z_down[$countones(cal_pd)]);
      x = vdd - current * z_up[$countones(cal_pu)];
      z = current * z_down[$countones(cal_pd)];

      // CAL_UP: X against (2 vdd + Z)/3; CAL_DOWN: X/3 against Z (high when the leg is too strong)
      if (cal_leg) begin sense = x / 3.0; reference = z; end
      else begin sense = x; reference = (2.0 * vdd + z) / 3.0; end
      rref_a = x;
      rref_b = z;
      inp = cal_swap ? reference : sense;
      inn = cal_swap ? sense : reference;
    end else begin
      rref_a = 0.0;
      rref_b = 0.0;
      inp = 0.0;
      inn = 0.0;
    end
  end

  strongarm #(.OFFSET_V(OFFSET_V), .STUCK(STUCK)) comparator (
    .inp(inp), .inn(inn), .clk(cmp_clk & cal_en), .leg(cal_leg), .outp(cmp_out), .outn(outn)
  );

endmodule

// StrongARM comparator with an output latch: decides on clk rising, holds while clk is high.
// leg picks the input pair (0 nmos for CAL_UP, 1 pmos for CAL_DOWN), and each pair has its own offset.
module strongarm #(
  parameter real OFFSET_V = 0.0,  // input-referred, added to inp
  parameter int  STUCK = -1       // -1 working, 0 or 1 stuck at that value
) (
  input  real  inp,
  input  real  inn,
  input  logic clk,
  input  logic leg,
  output logic outp,
  output logic outn
);

  real offset_up, offset_down, offset;
  int stuck;

  // The pmos pair takes +cmp_offset_down_v when it is given, and +cmp_offset_v otherwise
  initial begin
    offset_up = model_file::setting("cmp_offset_v", OFFSET_V);
    offset_down = model_file::setting("cmp_offset_down_v", offset_up);
    stuck = $rtoi(model_file::setting("cmp_stuck", STUCK));
    outp = 1'bx;
    outn = 1'bx;
  end

  // The output is unknown while clk is low, so a reader that samples at the wrong time sees x.
  always @(posedge clk) begin
    offset = leg ? offset_down : offset_up;
    if (stuck == 0 || stuck == 1) outp = stuck[0];
    else outp = inp + offset - inn > 0.0;
    outn = !outp;
  end

  always @(negedge clk) begin
    outp = 1'bx;
    outn = 1'bx;
  end

endmodule

// SST driver: differential pad level from the measured transition and steady levels of its codes.
`timescale 1ps/1fs
module sst_driver #(
  parameter int N = 150  // trim units, and the top code
) (
  input  logic         main,
  input  logic         mainb,
  input  logic         post,
  input  logic         postb,
  input  logic [15:0]  ps,
  input  logic [N-1:0] pu,
  input  logic [N-1:0] pd,
  output real          padp,
  output real          padn
);

  real vdd;
  localparam int ROW = N + 1;  // codes 0 to N of one deemph code

  real transition [0:8*ROW-1];  // volts into 100 ohm at index ROW * deemph + code, D[0] = 1
  real steady [0:8*ROW-1];
  bit  measured [0:8*ROW-1];
  real level;

  // PARAMETERS
  initial begin
    int fd, deemph, code;
    string line, word;
    real v_transition, v_steady;
    vdd = model_file::value("vdd");
    for (code = 0; code < 8 * ROW; code++) measured[code] = 1'b0;
    fd = model_file::open();
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0
          && $sscanf(line, "%s %d %d %f %f", word, deemph, code, v_transition, v_steady) == 5
          && word == "level") begin
        if (deemph < 0 || deemph > 7 || code < 0 || code > N)
          $fatal(1, "sst_driver: level row out of range: %s", line);
        transition[ROW * deemph + code] = v_transition;
        steady[ROW * deemph + code] = v_steady;
        measured[ROW * deemph + code] = 1'b1;
      end
    end
    $fclose(fd);
    level = 0.0;
    padp = vdd / 2;
    padn = vdd / 2;
  end

  // Level between the two nearest trim codes, the code being the mean of the pull-up and pull-down
  // codes; the model has one level per state, so a zp and zn mismatch only moves it by that mean.
  function automatic real table_level(input int deemph, input int sum, input logic transition_bit);
    int low, high;
    real low_level, high_level;
    low = sum / 2;
    high = (sum + 1) / 2;
    if (!measured[ROW * deemph + low] || !measured[ROW * deemph + high])
      $fatal(1, "sst_driver: no level for deemph %0d at code %0d", deemph, low);
    low_level = transition_bit ? transition[ROW * deemph + low] : steady[ROW * deemph + low];
    high_level = transition_bit ? transition[ROW * deemph + high] : steady[ROW * deemph + high];
    return 0.5 * (low_level + high_level);
  endfunction

  // PAD LEVEL
  // main carries D[0] and post D[-1]; unknown lines (before reset ends) leave the pads where they are.
  always @(main or post or ps or pu or pd) begin
    if (^{main, post, ps, pu, pd} !== 1'bx) begin
      level = table_level($countones(ps), $countones(pu) + $countones(pd), main != post);
      if (!main) level = -level;
      padp = vdd / 2 + level / 2;
      padn = vdd / 2 - level / 2;
    end
  end

endmodule

// Pads, channel and bench receiver front end: the far end is a sum of step responses of the pad level.
`timescale 1ps/1fs
module channel (
  input real inp,
  input real inn
);

  localparam int  POINTS = 262144;  // samples of each step response
  localparam int  STEPS = 8192;     // level steps kept, about 500 ns at 16 Gb/s
  localparam int  MODES = 8;        // exponentials of the settling tail
  localparam real FIT_TARGET = 1e-4;  // tail fit error, of the final value
  localparam real FIT_LIMIT = 0.01;

  // STEP RESPONSE
  // Far-end volts per volt of pad level step, rising and falling, from time zero at the driver input.
  real dt;
  int  points;
  real rise [0:POINTS-1];
  real fall [0:POINTS-1];
  real final_value;               // where every step settles, rising or falling
  real onset;                     // younger steps contribute nothing
  real tail;                      // older steps follow the fitted exponentials
  real tau [0:MODES-1];
  real weight_rise [0:MODES-1];
  real weight_fall [0:MODES-1];
  real fit_error;
  real best_rise [0:MODES-1];
  real best_fall [0:MODES-1];
  real normal [0:MODES*MODES-1];  // least-squares system of the tail fit
  real projection [0:MODES-1];
  real coefficient [0:MODES-1];

  // LEVEL STEPS
  // A ring of steps in time order, each with the settled sum and the tail states up to itself.
  real step_time [0:STEPS-1];
  real step_size [0:STEPS-1];
  bit  step_rising [0:STEPS-1];
  real settled [0:STEPS-1];
  real state [0:STEPS*MODES-1];
  int  first, last, dumped;
  real retired_time, retired_settled;
  real retired_state [0:MODES-1];
  real level;
  int  dump;

  function automatic bit blank(input string line);
    int i;
    for (i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1'b1;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // ps past the 1% point summed step by step, shortest first
  function automatic real reach(input int choice);
    return choice == 0 ? 1600.0 : choice == 1 ? 4000.0 : 8000.0;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // LOAD
  initial begin
    string file, line, dump_file;
    int fd, m;
    real t, r, f;
    file = {model_file::folder(), model_file::text("step_file")};
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "channel: cannot open step response %s", file);
    points = 0;
    dt = 0.0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0 && !blank(line)) begin
        if ($sscanf(line, "%f %f %f", t, r, f) != 3)
          $fatal(1, "channel: %s: not a row of time, rise and fall: %s", file, line);
        if (points >= POINTS) $fatal(1, "channel: %s: more than %0d rows", file, POINTS);
        t = t * 1e12;
        if (points == 0 && t != 0.0) $fatal(1, "channel: %s: the first row must be at time 0", file);
        if (points == 1) dt = t;
        if (points >= 1 && (dt <= 0.0 || t - points * dt > 1e-3 * dt || points * dt - t > 1e-3 * dt))
          $fatal(1, "channel: %s: rows are not equally spaced in time at %s", file, line);
        rise[points] = r;
        fall[points] = f;
        points++;
      end
    end
    $fclose(fd);
    if (points < 1000) $fatal(1, "channel: %s: %0d rows, too short for a step response", file, points);
    fit_tail(file);

    first = 0;
    last = -1;
    dumped = -1;
    retired_time = 0.0;
    retired_settled = 0.0;
    for (m = 0; m < MODES; m++) retired_state[m] = 0.0;
    level = 0.0;
    dump = 0;
    if ($value$plusargs("steps=%s", dump_file)) begin
      dump = $fopen(dump_file, "w");
      if (dump == 0) $fatal(1, "channel: cannot write %s", dump_file);
      $fdisplay(dump, "# pad level steps of lane_model: time_ps step_v");
    end
  end

  // TAIL FIT
  // Past the tail start the response is the final value plus fixed-time-constant exponentials,
  // fitted by least squares, so old steps fold into a few recursive states. The
  // start is the first of the reach values past the 1% point whose fit is within FIT_TARGET, which
  // keeps a reflection that comes back late (a round trip to the driver) in the summed part.
  task automatic fit_tail(input string file);
    int i, first, start, choice;
    real best;

    // One final value for both directions: the falling steps of a bit stream balance its rising ones,
    // so a difference between their final values would build a drift without bound.
    if (rise[points - 1] <= 0.0 || fall[points - 1] <= 0.0)
      $fatal(1, "channel: %s: a step response must settle above zero", file);
    final_value = 0.5 * (rise[points - 1] + fall[points - 1]);
    if (magnitude(rise[points - 1] - fall[points - 1]) > FIT_LIMIT * final_value)
      $fatal(1, "channel: %s: rising and falling responses settle %.3g apart", file,
             magnitude(rise[points - 1] - fall[points - 1]) / final_value);

    i = 0;
    while (i < points && magnitude(rise[i]) < 1e-5 * final_value && magnitude(fall[i]) < 1e-5 * final_value) i++;
    onset = i * dt;
    while (i < points && rise[i] < 0.01 * final_value && fall[i] < 0.01 * final_value) i++;
    first = i;
    for (i = 0; i < MODES; i++) tau[i] = 100.0 * (2.0 ** i);

    best = 1e9;
    for (choice = 0; choice < 3 && best > FIT_TARGET; choice++) begin
      start = $rtoi((first * dt + reach(choice)) / dt);
      if (start * dt + 1000.0 > (points - 1) * dt) break;
      fit_from(start);
      if (fit_error < best) begin
        best = fit_error;
        tail = start * dt;
        for (i = 0; i < MODES; i++) begin
          best_rise[i] = weight_rise[i];
          best_fall[i] = weight_fall[i];
        end
      end
    end
    if (best > FIT_LIMIT)
      $fatal(1, "channel: %s: tail fit misses by %.3g of the final value, or the file is too short", file, best);
    fit_error = best;
    for (i = 0; i < MODES; i++) begin
      weight_rise[i] = best_rise[i];
      weight_fall[i] = best_fall[i];
    end
  endtask

  // Samples of the fit: every 10 ps over the first 2 ns, where the tail still bends, then every 50 ps
  function automatic int stride(input int offset);
    real spacing;
    spacing = offset * dt < 2000.0 ? 10.0 : 50.0;
    return $rtoi(spacing / dt) > 1 ? $rtoi(spacing / dt) : 1;
  endfunction

  task automatic fit_from(input int start);
    int i, m, n, pass;
    real e [0:MODES-1];
    real fit, y;
    fit_error = 0.0;
    for (pass = 0; pass < 2; pass++) begin
      for (m = 0; m < MODES * MODES; m++) normal[m] = 0.0;
      for (m = 0; m < MODES; m++) projection[m] = 0.0;
      for (i = start; i < points; i += stride(i - start)) begin
        y = (pass ? fall[i] : rise[i]) - final_value;
        for (m = 0; m < MODES; m++) e[m] = $exp(-(i - start) * dt / tau[m]);
        for (m = 0; m < MODES; m++) begin
          projection[m] += e[m] * y;
          for (n = 0; n < MODES; n++) normal[MODES * m + n] += e[m] * e[n];
        end
      end
      eliminate();
      for (i = start; i < points; i += stride(i - start)) begin
        fit = final_value;
        for (m = 0; m < MODES; m++) fit += coefficient[m] * $exp(-(i - start) * dt / tau[m]);
        y = pass ? fall[i] : rise[i];
        if (magnitude(fit - y) / final_value > fit_error) fit_error = magnitude(fit - y) / final_value;
      end
      for (m = 0; m < MODES; m++)
        if (pass) weight_fall[m] = coefficient[m]; else weight_rise[m] = coefficient[m];
    end
  endtask

  // Gaussian elimination with partial pivoting of normal and projection into coefficient
  task automatic eliminate();
    real factor, swap, ridge;
    int row, column, pivot, k;

    // a tiny ridge keeps the nearly dependent long exponentials apart
    ridge = 0.0;
    for (k = 0; k < MODES; k++) if (normal[MODES * k + k] > ridge) ridge = normal[MODES * k + k];
    for (k = 0; k < MODES; k++) normal[MODES * k + k] += 1e-12 * ridge;

    for (column = 0; column < MODES; column++) begin
      pivot = column;
      for (row = column + 1; row < MODES; row++)
        if (magnitude(normal[MODES * row + column]) > magnitude(normal[MODES * pivot + column])) pivot = row;
      for (k = 0; k < MODES; k++) begin
        swap = normal[MODES * column + k];
        normal[MODES * column + k] = normal[MODES * pivot + k];
        normal[MODES * pivot + k] = swap;
      end
      swap = projection[column];
      projection[column] = projection[pivot];
      projection[pivot] = swap;
      for (row = column + 1; row < MODES; row++) begin
        factor = normal[MODES * row + column] / normal[MODES * column + column];
        for (k = column; k < MODES; k++) normal[MODES * row + k] -= factor * normal[MODES * column + k];
        projection[row] -= factor * projection[column];
      end
    end
    for (row = MODES - 1; row >= 0; row--) begin
      coefficient[row] = projection[row];
      for (k = row + 1; k < MODES; k++) coefficient[row] -= normal[MODES * row + k] * coefficient[k];
      coefficient[row] /= normal[MODES * row + row];
    end
  endtask

  // RECORD
  // Steps at the same instant (main and post moving together) are merged into one.
  always @(inp or inn) record(inp - inn);

  task automatic record(input real new_level);
    real size, now;
    now = $realtime;
    size = new_level - level;
    level = new_level;
    if (size == 0.0) return;
    if (last >= first && step_time[last % STEPS] == now) begin
      size += step_size[last % STEPS];
      last--;
      if (size == 0.0) return;
    end
    append(now, size);
  endtask

  task automatic append(input real now, input real size);
    int k, m, previous;
    real previous_time, previous_settled, decay;
    if (dump != 0)
      for (k = dumped + 1; k <= last; k++) begin
        $fdisplay(dump, "%.6f %.9e", step_time[k % STEPS], step_size[k % STEPS]);
        dumped = k;
      end
    if (last - first + 1 == STEPS) begin
      k = first % STEPS;
      retired_time = step_time[k];
      retired_settled = settled[k];
      for (m = 0; m < MODES; m++) retired_state[m] = state[MODES * k + m];
      first++;
    end
    previous = last % STEPS;
    previous_time = last >= first ? step_time[previous] : retired_time;
    previous_settled = last >= first ? settled[previous] : retired_settled;
    last++;
    k = last % STEPS;
    step_time[k] = now;
    step_size[k] = size;
    step_rising[k] = size > 0.0;
    settled[k] = previous_settled + size * final_value;
    for (m = 0; m < MODES; m++) begin
      decay = $exp(-(now - previous_time) / tau[m]);
      state[MODES * k + m] = (last - 1 >= first ? state[MODES * previous + m] : retired_state[m]) * decay
                           + size * (size > 0.0 ? weight_rise[m] : weight_fall[m]);
    end
  endtask

  // Dump the steps not written yet, for a reader that rebuilds the waveform
  task automatic flush();
    int k;
    if (dump != 0) begin
      for (k = dumped + 1; k <= last; k++) begin
        $fdisplay(dump, "%.6f %.9e", step_time[k % STEPS], step_size[k % STEPS]);
        dumped = k;
      end
      $fflush(dump);
    end
  endtask

  // FAR END
  // v(t) for any t up to now, as long as the steps it needs are still in the ring
  function automatic real far_end(input real t);
    int low, high, middle, j, k, m, i;
    real v, age, x, fraction, held_time;
    if (last < first || step_time[first % STEPS] > t - tail) j = first - 1;
    else begin
      low = first;
      high = last;
      while (low < high) begin
        middle = (low + high + 1) / 2;
        if (step_time[middle % STEPS] <= t - tail) low = middle;
        else high = middle - 1;
      end
      j = low;
    end

    if (j < first) begin
      if (first > 0 && retired_time > t - tail)
        $fatal(1, "channel: far end asked at %.1f ps, beyond the steps kept", t);
      v = retired_settled;
      held_time = retired_time;
      for (m = 0; m < MODES; m++) v += retired_state[m] * $exp(-(t - tail - held_time) / tau[m]);
    end else begin
      k = j % STEPS;
      v = settled[k];
      held_time = step_time[k];
      for (m = 0; m < MODES; m++) v += state[MODES * k + m] * $exp(-(t - tail - held_time) / tau[m]);
    end

    for (j = j + 1; j <= last; j++) begin
      k = j % STEPS;
      age = t - step_time[k];
      if (age < onset) break;
      x = age / dt;
      i = $rtoi(x);
      fraction = x - i;
      if (step_rising[k]) v += step_size[k] * (rise[i] + fraction * (rise[i + 1] - rise[i]));
      else v += step_size[k] * (fall[i] + fraction * (fall[i + 1] - fall[i]));
    end
    return v;
  endfunction

endmodule

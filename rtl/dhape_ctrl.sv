// Calibration, weight training, PRBS and register control of the lane, on the word clock.
module dhape_ctrl #(
  parameter int CMP_DIV       = 8,             // word clocks per comparator clock, even
  parameter int K             = 56,            // base leg in trim units
  parameter int N             = 150,           // trim units, and the top code
  parameter int CAL_TIMEOUT   = 32 * CMP_DIV,  // word clocks in CAL_UP or CAL_DOWN
  parameter int TRAIN_TIMEOUT = 512,           // word clocks without a margin in TRAIN
  parameter int WINDOW        = 96,            // word clocks of the far end's measurement window
  parameter int FRAME         = 48,            // word clocks of a back-channel frame
  parameter int SETTLE        = 8              // word clocks from a code change to the far end, and from a stop bit to a report
) (
  input  logic         clk,
  input  logic         rst_n,

  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [3:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,

  output logic [15:0]  word,
  input  logic [15:0]  rx_word,
  input  logic         rx_valid,
  input  logic [7:0]   rx_margin,
  input  logic         margin_valid,
  input  logic         bc_in,

  input  logic         cmp_out,
  output logic         cmp_clk,
  output logic         cal_en,
  output logic         cal_leg,
  output logic         cal_swap,
  output logic [N-1:0] cal_pu,
  output logic [N-1:0] cal_pd,

  output logic [15:0]  ps,
  output logic [N-1:0] pu,
  output logic [N-1:0] pd,
  output logic [6:0]   w0e,
  output logic [2:0]   w1e,
  output logic [2:0]   w2e,
  output logic         lane_en
);

  localparam int HALF       = CMP_DIV / 2;
  localparam int DIV_BITS   = $clog2(CMP_DIV);
  localparam int SEARCH_COUNTS  = WINDOW + FRAME + SETTLE;       // a report that counts comes this late
  localparam int SEARCH_TIMEOUT = 6 * WINDOW + FRAME + SETTLE;   // word clocks a SEARCH trial may take
  localparam int WAIT_LIMIT = CAL_TIMEOUT > TRAIN_TIMEOUT ?
                              (CAL_TIMEOUT > SEARCH_TIMEOUT ? CAL_TIMEOUT : SEARCH_TIMEOUT) :
                              (TRAIN_TIMEOUT > SEARCH_TIMEOUT ? TRAIN_TIMEOUT : SEARCH_TIMEOUT);
  localparam int WAIT_BITS  = $clog2(WAIT_LIMIT + 1);
  localparam logic [7:0] FIRST_TRIAL = 8'd128;
  localparam logic [7:0] MID_CODE    = 8'(N / 2);

  typedef enum logic [2:0] {
    RESET    = 3'd0,
    CAL_UP   = 3'd1,
    CAL_DOWN = 3'd2,
    TRAIN    = 3'd3,
    RUN      = 3'd4,
    IDLE     = 3'd5,
    ERROR    = 3'd6,
    SEARCH   = 3'd7
  } state_t;

  localparam logic [2:0] DEEMPH_AXIS = 3'd4;  // SEARCH's sweep of the other deemph codes

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic       enable, start, idle_request, prbs_en, force_codes, search;  // CTRL
  logic [2:0] deemph, found;
  logic [2:0] w0;
  logic [1:0] w1, w2;
  logic [7:0] zp, zn;
  logic       cal_done, cal_error, train_done, timeout;
  logic       search_mode, found_valid, report_timeout;
  logic [7:0] dropped_frames;
  logic       write;

  // SEQUENCER AND LOOPS
  state_t                 state, state_next;
  logic                   enter;
  logic [WAIT_BITS-1:0]   wait_count;
  logic                   wait_over;

  logic [DIV_BITS-1:0]    div_count;
  logic                   searching, tick, too_strong, search_end, rail;
  logic [7:0]             search_code, trial_mask, decided, first_code;
  logic                   mean_start, mean_done, mean_pending, kept;
  logic [7:0]             kept_code;

  logic [2:0]             axis;
  logic [2:0]             trial, best_code, axis_last, chosen, next_trial;
  logic [7:0]             best_margin, measure, chosen_margin;
  logic                   measured, step, drop, better, train_end, weights_end, sweep_end;

  logic                   report, dropped, counts;
  logic [7:0]             report_margin, first_report, average;
  logic                   first_taken, averaged;
  logic [8:0]             report_sum;
  logic                   retune, keep_retuned, search_done, search_zero, search_kept, search_left;
  logic [2:0]             tuned_deemph, incumbent_deemph, driver_deemph;
  logic [6:0]             incumbent_weights, saved_weights;
  logic [7:0]             incumbent_margin;

  logic [15:0]            prbs_word;
  logic                   in_sync;
  logic [7:0]             rx_errors;

  assign write = psel & penable & pwrite;

  // COMPARATOR DECISION
  assign tick       = searching && div_count == DIV_BITS'(HALF - 1);
  assign too_strong = cmp_out ^ cal_swap;
  assign search_end = tick && trial_mask[0];
  assign kept       = mean_done && mean_pending;
  // A search that pins high ends above N, because trials above N see N units.
  assign rail       = search_end && (decided == 8'd0 || decided >= 8'(N));

  always_comb begin
    decided = search_code;
    if (too_strong) decided = decided & ~trial_mask;
  end

  // TRIAL MARGINS
  // TRAIN takes the bench receiver's margins, SEARCH the mean of the first two back-channel reports that
  // count, which are those that come late enough for their whole window to have been sent on the trial's codes.
  // The mean is registered before the trial decision, which keeps the adder off the sequencer's paths.
  assign counts     = state == SEARCH && report && wait_count >= WAIT_BITS'(SEARCH_COUNTS);
  assign report_sum = first_report + report_margin;
  assign measured   = state == TRAIN ? margin_valid : averaged;
  assign measure    = state == TRAIN ? rx_margin : average;
  assign step       = measured && !drop;

  // TRIAL DECISION
  // The deemph sweep skips the incumbent's code and starts from its margin, so only a strictly larger margin wins.
  always_comb begin
    case (axis)
      3'd1, 3'd2:  axis_last = 3'd3;
      DEEMPH_AXIS: axis_last = incumbent_deemph == 3'd7 ? 3'd6 : 3'd7;
      default:     axis_last = 3'd7;
    endcase
  end

  assign better        = (trial == 3'd0 && axis != DEEMPH_AXIS) || measure > best_margin;
  assign chosen        = better ? trial : best_code;
  assign chosen_margin = better ? measure : best_margin;
  assign next_trial    = 3'(trial + 1'b1) == incumbent_deemph && axis == DEEMPH_AXIS ? 3'(trial + 2'd2) : 3'(trial + 1'b1);
  assign train_end     = state == TRAIN && step && axis == 3'd3 && trial == axis_last;
  assign weights_end   = state == SEARCH && step && axis == 3'd3 && trial == axis_last;
  assign sweep_end     = state == SEARCH && step && axis == DEEMPH_AXIS && trial == axis_last;

  // SEARCH RESULT
  // The retuned pair is kept only on a strictly larger margin, so ties go to the register code, and a kept
  // retuned pair never has a zero margin.
  assign keep_retuned = retune && chosen_margin > incumbent_margin;
  assign search_done  = (weights_end && retune) || (sweep_end && chosen == incumbent_deemph);
  assign search_zero  = search_done && !keep_retuned && incumbent_margin == 8'd0;

  // TIME-OUT
  always_comb begin
    case (state)
      CAL_UP, CAL_DOWN: wait_over = wait_count >= WAIT_BITS'(CAL_TIMEOUT);
      TRAIN:            wait_over = wait_count >= WAIT_BITS'(TRAIN_TIMEOUT);
      SEARCH:           wait_over = wait_count >= WAIT_BITS'(SEARCH_TIMEOUT);
      default:          wait_over = 1'b0;
    endcase
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    if (!enable) begin
      state_next = RESET;
    end else if (start) begin
      if (force_codes) state_next = RUN;
      else             state_next = CAL_UP;
    end else begin
      case (state)
        CAL_UP:
          if (rail || wait_over)   state_next = ERROR;
          else if (kept)           state_next = CAL_DOWN;
        CAL_DOWN:
          if (rail || wait_over)   state_next = ERROR;
          else if (kept && search_mode) state_next = SEARCH;
          else if (kept)           state_next = TRAIN;
        TRAIN:
          if (wait_over)           state_next = ERROR;
          else if (train_end)      state_next = RUN;
        SEARCH:
          if (wait_over || search_zero) state_next = ERROR;
          else if (search_done)         state_next = RUN;
        RUN:  if (idle_request)    state_next = IDLE;
        IDLE: if (!idle_request)   state_next = RUN;
        default: ;
      endcase
    end
  end

  assign enter = state_next != state || (enable && start);

  // Leaving SEARCH any other way than at its end restores the weights in use before it.
  assign search_left = state == SEARCH && state_next != SEARCH;
  assign search_kept = search_left && state_next == RUN && !start;

  // CONTROL AND SEQUENCER
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable       <= 1'b0;
      start        <= 1'b0;
      idle_request <= 1'b0;
      prbs_en      <= 1'b0;
      force_codes  <= 1'b0;
      search       <= 1'b0;
      deemph       <= '0;
      found        <= '0;
      w0           <= '0;
      w1           <= '0;
      w2           <= '0;
      zp           <= MID_CODE;
      zn           <= MID_CODE;
      cal_done     <= 1'b0;
      cal_error    <= 1'b0;
      train_done   <= 1'b0;
      timeout      <= 1'b0;
      search_mode  <= 1'b0;
      found_valid  <= 1'b0;
      report_timeout <= 1'b0;
      dropped_frames <= '0;
      state        <= RESET;
      wait_count   <= '0;
      lane_en      <= 1'b0;
      cal_en       <= 1'b0;
      cal_leg      <= 1'b0;
      cal_swap     <= 1'b0;
      cmp_clk      <= 1'b0;
      div_count    <= DIV_BITS'(HALF);
      searching    <= 1'b0;
      search_code  <= FIRST_TRIAL;
      trial_mask   <= FIRST_TRIAL;
      first_code   <= '0;
      mean_start   <= 1'b0;
      mean_pending <= 1'b0;
      axis         <= '0;
      trial        <= '0;
      best_code    <= '0;
      best_margin  <= '0;
      drop         <= 1'b0;
      first_taken  <= 1'b0;
      first_report <= '0;
      averaged     <= 1'b0;
      average      <= '0;
      retune       <= 1'b0;
      tuned_deemph <= '0;
      incumbent_deemph  <= '0;
      incumbent_weights <= '0;
      incumbent_margin  <= '0;
      saved_weights     <= '0;
      word         <= '0;
    end else begin
      start      <= 1'b0;
      mean_start <= 1'b0;

      // register writes
      if (write) begin
        case (paddr)
          4'd0: {search, force_codes, prbs_en, idle_request, start, enable} <= pwdata[5:0];
          4'd1: deemph <= pwdata[2:0];
          4'd2: if (state != TRAIN && state != SEARCH) {w2, w1, w0} <= pwdata[6:0];
          4'd3: if (state != CAL_UP && state != CAL_DOWN && state != SEARCH) {zn, zp} <= pwdata;
          default: ;
        endcase
      end

      // state and flags
      state <= state_next;
      if (enable && start) begin
        cal_done   <= 1'b0;
        cal_error  <= 1'b0;
        train_done <= 1'b0;
        timeout    <= 1'b0;
        search_mode    <= search;
        found_valid    <= 1'b0;
        report_timeout <= 1'b0;
        dropped_frames <= '0;
      end else begin
        if (rail)                                     cal_error  <= 1'b1;
        if (wait_over && state_next == ERROR)         timeout    <= 1'b1;
        if (state == CAL_DOWN && (state_next == TRAIN || state_next == SEARCH)) cal_done <= 1'b1;
        if (state == TRAIN && state_next == RUN)      train_done <= 1'b1;
        if (state == SEARCH && wait_over && state_next == ERROR) report_timeout <= 1'b1;
        if (search_kept)                              found_valid <= 1'b1;
        if (dropped && dropped_frames != 8'hff)       dropped_frames <= dropped_frames + 1'b1;
      end

      if (enter || (state == TRAIN && margin_valid) || (state == SEARCH && step)) wait_count <= '0;
      else if ((state == CAL_UP || state == CAL_DOWN || state == TRAIN || state == SEARCH) && !wait_over)
        wait_count <= wait_count + 1'b1;

      lane_en <= state_next == TRAIN || state_next == SEARCH || state_next == RUN;
      cal_en  <= state_next == CAL_UP || state_next == CAL_DOWN;
      cal_leg <= state_next == CAL_DOWN;

      // comparator clock, running only while a search does
      if (searching) begin
        div_count <= div_count == DIV_BITS'(CMP_DIV - 1) ? '0 : div_count + 1'b1;
        cmp_clk   <= div_count == DIV_BITS'(CMP_DIV - 1) || div_count < DIV_BITS'(HALF - 1);
      end else begin
        div_count <= DIV_BITS'(HALF);
        cmp_clk   <= 1'b0;
      end

      // binary search, swapped and unswapped
      if (enter && (state_next == CAL_UP || state_next == CAL_DOWN)) begin
        searching   <= 1'b1;
        search_code <= FIRST_TRIAL;
        trial_mask  <= FIRST_TRIAL;
        cal_swap    <= 1'b0;
        div_count   <= DIV_BITS'(HALF);
        cmp_clk     <= 1'b0;
      end else if (state_next != CAL_UP && state_next != CAL_DOWN) begin
        searching <= 1'b0;
        cal_swap  <= 1'b0;
      end else if (tick) begin
        if (!search_end) begin
          search_code <= decided | (trial_mask >> 1);
          trial_mask  <= trial_mask >> 1;
        end else if (!cal_swap) begin
          first_code  <= decided;
          search_code <= FIRST_TRIAL;
          trial_mask  <= FIRST_TRIAL;
          cal_swap    <= 1'b1;
        end else begin
          search_code  <= decided;
          searching    <= 1'b0;
          mean_start   <= 1'b1;
          mean_pending <= 1'b1;
        end
      end

      // kept codes
      // A restart during the mean leaves its result unclaimed, so only a pending mean is kept.
      if (enter || mean_done) mean_pending <= 1'b0;
      if (state == CAL_UP && state_next == CAL_DOWN) zp <= kept_code;
      if (state == CAL_DOWN && (state_next == TRAIN || state_next == SEARCH)) zn <= kept_code;

      // back-channel reports of a trial
      averaged <= 1'b0;
      if (enter || step) begin
        first_taken <= 1'b0;
      end else if (counts && first_taken) begin
        first_taken <= 1'b0;
        averaged    <= 1'b1;
        average     <= report_sum[8:1];
      end else if (counts) begin
        first_taken  <= 1'b1;
        first_report <= report_margin;
      end

      // coordinate search of the phase weights, and in SEARCH of deemph
      // w0 is searched again after w1 and w2, because its first pass takes up tail that they cancel better.
      // TRAIN drops the first margin after each change, while SEARCH waits for reports that count instead.
      if (enter && (state_next == TRAIN || state_next == SEARCH)) begin
        {w2, w1, w0}     <= '0;
        axis             <= '0;
        trial            <= '0;
        best_code        <= '0;
        best_margin      <= '0;
        drop             <= state_next == TRAIN;
        retune           <= 1'b0;
        saved_weights    <= {w2, w1, w0};
        tuned_deemph     <= deemph;
        incumbent_deemph <= deemph;
      end else if (measured && state_next == state && (state == TRAIN || state == SEARCH)) begin
        if (drop) begin
          drop <= 1'b0;
        end else if (trial == axis_last) begin
          case (axis)
            3'd0: w0 <= chosen;
            3'd1: w1 <= chosen[1:0];
            3'd2: begin
              w2 <= chosen[1:0];
              w0 <= '0;
            end
            3'd3: begin
              w0                <= chosen;
              incumbent_weights <= {w2, w1, chosen};
              incumbent_margin  <= chosen_margin;
            end
            default: begin
              {w2, w1, w0} <= '0;
              tuned_deemph <= chosen;
              retune       <= 1'b1;
            end
          endcase
          if (axis == 3'd3) begin
            axis        <= DEEMPH_AXIS;
            trial       <= incumbent_deemph == 3'd0 ? 3'd1 : 3'd0;
            best_code   <= incumbent_deemph;
            best_margin <= chosen_margin;
          end else begin
            axis        <= axis == DEEMPH_AXIS ? 3'd0 : axis + 1'b1;
            trial       <= '0;
            best_code   <= '0;
            best_margin <= '0;
          end
          drop <= state == TRAIN;
        end else begin
          case (axis)
            3'd1:        w1 <= 2'(trial + 1'b1);
            3'd2:        w2 <= 2'(trial + 1'b1);
            DEEMPH_AXIS: ;
            default:     w0 <= trial + 1'b1;
          endcase
          trial       <= next_trial;
          best_code   <= chosen;
          best_margin <= chosen_margin;
          drop        <= state == TRAIN;
        end
      end else if (train_end && state_next == RUN) begin
        w0 <= chosen;
      end

      // kept pair of SEARCH
      if (search_kept) begin
        if (keep_retuned) begin
          w0    <= chosen;
          found <= tuned_deemph;
        end else begin
          {w2, w1, w0} <= incumbent_weights;
          found        <= incumbent_deemph;
        end
      end else if (search_left) begin
        {w2, w1, w0} <= saved_weights;
      end

      // words to the serialiser
      word <= prbs_en || state_next == TRAIN || state_next == SEARCH ? prbs_word : '0;
    end
  end

  // KEPT CODE
  cal_mean #(.K(K), .N(N)) mean (
    .clk    (clk),
    .rst_n  (reset_n),
    .start  (mean_start),
    .first  (first_code),
    .second (search_code),
    .done   (mean_done),
    .code   (kept_code)
  );

  // BACK-CHANNEL REPORTS
  bc_rx back_channel (
    .clk     (clk),
    .rst_n   (reset_n),
    .line    (bc_in),
    .report  (report),
    .margin  (report_margin),
    .dropped (dropped)
  );

  // PRBS7 SOURCE AND CHECKER
  prbs7_gen source (
    .clk   (clk),
    .rst_n (reset_n),
    .word  (prbs_word)
  );

  prbs7_check rx_check (
    .clk      (clk),
    .rst_n    (reset_n),
    .clear    (state == IDLE),
    .rx_word  (rx_word),
    .rx_valid (rx_valid),
    .in_sync  (in_sync),
    .errors   (rx_errors)
  );

  // REGISTER READ
  always_comb begin
    case (paddr)
      4'd0:    prdata = {10'd0, search, force_codes, prbs_en, idle_request, start, enable};
      4'd1:    prdata = {9'd0, found, 1'b0, deemph};
      4'd2:    prdata = {9'd0, w2, w1, w0};
      4'd3:    prdata = {zn, zp};
      4'd4:    prdata = {rx_errors, in_sync, timeout, train_done, cal_error, cal_done, state};
      4'd5:    prdata = {dropped_frames, 6'd0, found_valid, report_timeout};
      default: prdata = '0;
    endcase
  end

  // CODE DECODERS
  // Codes above N enable every unit, so a trial above N is clamped to N here.
  thermometer #(.CODE_BITS(8), .UNITS(N))   pull_up       (.code(zp), .units(pu));
  thermometer #(.CODE_BITS(8), .UNITS(N))   pull_down     (.code(zn), .units(pd));
  thermometer #(.CODE_BITS(8), .UNITS(N))   replica       (.code(cal_en ? search_code : 8'd0), .units(cal_pu));
  thermometer #(.CODE_BITS(3), .UNITS(7))   weight_zero   (.code(w0), .units(w0e));
  thermometer #(.CODE_BITS(2), .UNITS(3))   weight_one    (.code(w1), .units(w1e));
  thermometer #(.CODE_BITS(2), .UNITS(3))   weight_two    (.code(w2), .units(w2e));
  post_select post (.deemph(driver_deemph), .ps(ps));

  // The driver takes the trial code during SEARCH and the found one after it, under a latched search mode only.
  always_comb begin
    if (state == SEARCH)                 driver_deemph = axis == DEEMPH_AXIS ? trial : tuned_deemph;
    else if (search_mode && found_valid) driver_deemph = found;
    else                                 driver_deemph = deemph;
  end

  // REPLICA CODES
  // Both replicas take the trial code in either search, so the bridge signal depends on the searched
  // leg's conductance alone and the mean of the two swapped searches cancels the comparator offset.
  assign cal_pd = cal_pu;

endmodule

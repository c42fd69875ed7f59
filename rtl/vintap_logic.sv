// -----------------------------------------------------------------------------
// vintap_logic.sv   loop logic top: detector, sequencer and blocks
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module vintap_logic
  import vintap_pkg::*;
(
  input  logic       fref,
  input  logic       rst_n,

  input  logic [7:0] phase,
  input  logic [4:0] count,

  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic [5:0] band,
  output logic [6:0] fine,
  output logic       dco_en,
  output logic       bias_bypass,
  output logic       lock,
  output logic       cal_fail,

  output logic [7:0] phase_error,
  output logic       gear
);

  // A trial counts increments in the cycles from BAND_SETTLE_CYCLES on and
  // is judged in the cycle after its last increment.
  localparam int TRIAL_LAST   = BAND_SETTLE_CYCLES + BAND_TRIAL_CYCLES;
  localparam int GAIN_LAST    = BAND_SETTLE_CYCLES + GAIN_CYCLES;
  localparam int MEASURE_BITS = 13;
  localparam int BYPASS_WIDTH = $clog2(BYPASS_CYCLES + 1);

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n)
      reset_pipe <= '0;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  state_t     state;
  logic       enable;
  logic       restart;
  logic [3:0] word;
  logic       word_changed;
  logic [5:0] band_preset;
  logic [6:0] fine_preset;
  logic       gain_write;
  logic [7:0] gain_written;
  logic       preset_mode;
  logic       start_track;
  logic       hold_gear;
  logic       oscillator_on;
  logic [7:0] gain_count;
  logic [1:0] restarts;
  logic [5:0] bubbles;

  vintap_regs regs (
    .fref          (fref),
    .rst_n         (reset_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .gear          (gear),
    .state         (state),
    .band_active   (band),
    .fine_active   (fine),
    .gain_active   (gain_count),
    .restarts      (restarts),
    .bubbles       (bubbles),
    .enable        (enable),
    .restart       (restart),
    .word          (word),
    .word_changed  (word_changed),
    .band_preset   (band_preset),
    .fine_preset   (fine_preset),
    .gain_write    (gain_write),
    .gain_preset   (gain_written),
    .preset_mode   (preset_mode),
    .start_track   (start_track),
    .hold_gear     (hold_gear),
    .oscillator_on (oscillator_on)
  );

  // ---------------------------------------------------------------------------
  // Variable phase
  // ---------------------------------------------------------------------------

  logic                   step;
  logic                   running;
  logic [PHASE_WIDTH-1:0] rv;
  logic [PHASE_WIDTH-1:0] predicted;
  logic [2:0]             segment;
  logic [7:0]             edge_mark;
  logic [4:0]             count_held;
  logic [7:0][1:0]        take_of;
  logic [1:0]             take;
  logic [1:0]             slip;
  logic                   clean;

  assign running = (state == STATE_ACQUIRE) || (state == STATE_TRACK);

  vintap_capture capture (
    .fref        (fref),
    .rst_n       (reset_n),
    .step        (step),
    .late        (state == STATE_BAND),
    .word_rate   (running),
    .word        (word),
    .phase       (phase),
    .count       (count),
    .rv          (rv),
    .predicted   (predicted),
    .segment     (segment),
    .edge_mark   (edge_mark),
    .count_held  (count_held),
    .take        (take),
    .take_of     (take_of),
    .slip        (slip),
    .trusted     (),
    .clean       (clean),
    .bubbles     (bubbles)
  );


  // ---------------------------------------------------------------------------
  // Phase detector
  // ---------------------------------------------------------------------------

  // reference holds R_R + 1/16 UI, and the aligning cycle sets R_R = R_V.
  // R_V + 1/16 UI + N is formed for both count choices, which then picks one.
  logic                   waiting;
  logic                   aligning;
  logic                   looping;
  logic [PHASE_WIDTH-1:0] reference;
  logic [PHASE_WIDTH-1:0] aligned;
  logic [4:0]             aligned_keep;
  logic [4:0]             aligned_less;

  assign looping      = running && !waiting;
  // the aligning capture is not trusted, so it only keeps or takes low
  assign aligned_keep = count_held + {1'b0, word};
  assign aligned_less = count_held + {1'b0, word} - 5'd1;
  assign aligned      = !clean   ? predicted + PHASE_WIDTH'(1) + {1'b0, word, 4'd0}
                      : take[0]  ? {aligned_less, segment, 1'b1}
                      :            {aligned_keep, segment, 1'b1};

  always_ff @(negedge fref or negedge reset_n) begin
    if (!reset_n)
      reference <= '0;
    else if (aligning)
      reference <= aligned;
    else if (slip == SLIP_UP)
      reference <= reference + {1'b0, word + 4'd1, 4'd0};
    else if (slip == SLIP_DOWN)
      reference <= reference + {1'b0, word - 4'd1, 4'd0};
    else
      reference <= reference + {1'b0, word, 4'd0};
  end

  // phi = reference - {count - taken, segment, 0}, formed for every
  // sampler edge from registers. The edge found in the code then picks one,
  // so the decode does not lie in series with the count choice.
  logic [3:0]             fraction_of  [8];
  logic [4:0]             integer_of   [8];
  logic [1:0]             high_of      [8];
  logic [7:0]             above_of;
  logic [7:0]             below_of;
  logic [4:0]             integer_part [5];
  logic [3:0]             phi_fraction;
  logic [4:0]             phi_integer;
  logic [PHASE_WIDTH-1:0] phi_bubbled;
  logic signed [PHASE_WIDTH-1:0] phi;

  for (genvar c = 0; c < 5; c++) begin : integer_candidate
    assign integer_part[c] = reference[8:4] - count_held + 5'(c) - 5'd2;
  end

  // The pieces are cut for PHI_CLIP = 31, so p = 16 p_high + p_low with p_high
  // in -2..1: above is phi >= 32 and below is phi <= -32. The count choice
  // comes last, so each of its integer parts is judged and it picks a result.
  function automatic logic is_above(input logic [4:0] value);
    return !value[4] && (value[3:1] != 3'd0);
  endfunction

  function automatic logic is_below(input logic [4:0] value, input logic [3:0] fraction);
    return value[4] && ((value[3:1] != 3'b111) || (value == 5'd30 && fraction == 4'd0));
  endfunction

  for (genvar e = 0; e < 8; e++) begin : edge_phase
    logic       borrow;
    logic [4:0] integer_take [4];
    logic [3:0] above_take;
    logic [3:0] below_take;
    assign fraction_of[e] = reference[3:0] - 4'(2 * e);
    assign borrow         = reference[3:0] < 4'(2 * e);

    // integer part of phi for each count choice: keep, low, two low, high
    assign integer_take[TAKE_KEEP]    = borrow ? integer_part[1] : integer_part[2];
    assign integer_take[TAKE_LOW]     = borrow ? integer_part[2] : integer_part[3];
    assign integer_take[TAKE_TWO_LOW] = borrow ? integer_part[3] : integer_part[4];
    assign integer_take[TAKE_HIGH]    = borrow ? integer_part[0] : integer_part[1];
    for (genvar t = 0; t < 4; t++) begin : judged
      assign above_take[t] = is_above(integer_take[t]);
      assign below_take[t] = is_below(integer_take[t], fraction_of[e]);
    end

    assign integer_of[e] = integer_take[take_of[e]];
    assign high_of[e]    = integer_of[e][1:0];
    assign above_of[e]   = above_take[take_of[e]];
    assign below_of[e]   = below_take[take_of[e]];
  end

  always_comb begin
    phi_fraction = '0;
    phi_integer  = '0;
    for (int e = 0; e < 8; e++) begin
      phi_fraction = phi_fraction | ({4{edge_mark[e]}} & fraction_of[e]);
      phi_integer  = phi_integer  | ({5{edge_mark[e]}} & integer_of[e]);
    end
  end

  assign phi_bubbled = reference - predicted;

  assign phi = aligning ? PHASE_WIDTH'(1)
             : clean    ? $signed({phi_integer, phi_fraction})
             :            $signed(phi_bubbled);

  assign phase_error = !looping            ? 8'd0
                     : (phi > 9'sd127)     ? 8'd127
                     : (phi < -9'sd128)    ? 8'h80
                     :                       phi[7:0];

  // ---------------------------------------------------------------------------
  // Loop filter
  // ---------------------------------------------------------------------------

  logic       divide;
  logic       divide_idle;
  logic       stale;
  logic       dividing;
  logic       shift;
  logic       load;
  logic       load_gear;
  logic [6:0] load_fine;

  vintap_filter filter (
    .fref          (fref),
    .rst_n         (reset_n),
    .gain_count    (gain_count),
    .divide        (divide || divide_idle),
    .divide_armed  (stale),
    .dividing      (dividing),
    .load          (load),
    .load_gear     (load_gear),
    .load_fine     (load_fine),
    .hold_gear     (hold_gear),
    .aligning      (aligning),
    .fraction      (reference[3:1]),
    .fraction_next (aligning ? rv[3:1] : reference[3:1]),
    .phase_error   (phi),
    .edge_mark     (edge_mark),
    .segment       (segment),
    .clean         (clean),
    .high_of       (high_of),
    .above_of      (above_of),
    .below_of      (below_of),
    .fine          (fine),
    .gear          (gear),
    .shift         (shift)
  );

  // ---------------------------------------------------------------------------
  // Lock detection
  // ---------------------------------------------------------------------------

  logic [5:0] lock_count;
  logic [4:0] wide_count;
  logic [4:0] rail_count;
  logic       in_lock_window;
  logic       wide;
  logic       beyond;
  logic       at_rail;
  logic       lock_next;
  logic       lost;
  logic       loss;

  assign in_lock_window = (phi >= -9'(LOCK_WINDOW)) && (phi <= 9'(LOCK_WINDOW));
  assign wide           = (phi < -9'(UNLOCK_WINDOW)) || (phi > 9'(UNLOCK_WINDOW));
  assign beyond         = (phi < -9'(UNLOCK_LIMIT)) || (phi > 9'(UNLOCK_LIMIT));
  assign at_rail        = (fine == 7'd0) || (fine == 7'd127);

  assign lock_next = lock || (in_lock_window && lock_count == 6'(LOCK_CYCLES - 1));

  // Phase rules hold once lock is declared, the rail rule from the start.
  // The loss is acted on a cycle later, which keeps the phase detector out
  // of the sequencer's paths.
  assign lost = looping
             && ((lock && (beyond || (wide && wide_count == 5'(UNLOCK_CYCLES - 1))))
                 || (at_rail && rail_count == 5'(RAIL_CYCLES - 1)));

  // ---------------------------------------------------------------------------
  // Measurement
  // ---------------------------------------------------------------------------

  // A trial spans more than the 32 UI of the phase word, so the wraps of the
  // phase between its first and last capture are counted. Results are in
  // 1/8 UI.
  logic [PHASE_WIDTH-1:0]  rv_last;
  logic [PHASE_WIDTH-1:0]  rv_before;
  logic [PHASE_WIDTH-1:0]  rv_start;
  logic [4:0]              wraps;
  logic                    wrap_pending;
  logic [MEASURE_BITS:0]   span;
  logic [MEASURE_BITS-1:0] measured;
  logic [MEASURE_BITS-1:0] measure_held;
  logic [MEASURE_BITS-1:0] band_target;
  logic [MEASURE_BITS-1:0] gain_target;

  // a wrap is counted a cycle after it, from registers
  assign wrap_pending = rv_last < rv_before;
  assign span         = {wraps + 5'(wrap_pending), 9'd0} + MEASURE_BITS'(rv_last) - MEASURE_BITS'(rv_start);
  assign measured    = span[MEASURE_BITS:1];
  assign band_target = MEASURE_BITS'(word) * MEASURE_BITS'(8 * BAND_TRIAL_CYCLES);
  assign gain_target = MEASURE_BITS'(word) * MEASURE_BITS'(8 * GAIN_CYCLES);

  // ---------------------------------------------------------------------------
  // Band choice between the last two trials
  // ---------------------------------------------------------------------------

  // The nearer band has the smaller |M - T|. Both trials bracket the target
  // unless the search ends at band 0, where both run slow.
  logic [5:0]              last_band;
  logic [MEASURE_BITS-1:0] last_measure;
  logic                    last_faster;
  logic                    held_faster;
  logic signed [MEASURE_BITS+1:0] pair_sum;
  logic                    take_held;

  assign held_faster = measure_held >= band_target;
  assign pair_sum    = $signed({2'b00, measure_held}) + $signed({2'b00, last_measure})
                     - $signed({1'b0, band_target, 1'b0});

  always_comb begin
    case ({held_faster, last_faster})
      2'b10:   take_held = pair_sum < 0;
      2'b01:   take_held = pair_sum > 0;
      2'b00:   take_held = measure_held > last_measure;
      default: take_held = measure_held < last_measure;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Gain and start code
  // ---------------------------------------------------------------------------

  // gain_count = a(96) - a(32). The start code is 32 + 64 (T - a(32)) / gain,
  // found as q - 32 with q = round(64 X / gain) and X = T + a(96) - 2 a(32).
  logic [MEASURE_BITS-1:0]        gain_low;
  logic signed [MEASURE_BITS+1:0] reach;
  logic [MEASURE_BITS:0]          reach_held;
  logic                           gain_in_bounds;
  logic                           gain_fit;
  logic                           preset_in_bounds;
  logic [15:0]                    prediction;
  logic                           start_in_range;
  logic [6:0]                     start_code;

  // The gain words and their bounds are formed in the carry-save and prefix
  // form of the filter, because as plain subtractions and compares they map
  // to ripple chains on the path to gain_count.
  logic [SUM_BITS-1:0] span_wide;
  logic [SUM_BITS-1:0] reach_wide;
  logic [SUM_BITS-1:0] above_minimum;
  logic [SUM_BITS-1:0] below_maximum;

  // a + b + c + carry, where the carry fills the empty low bit of the carry row
  function automatic logic [SUM_BITS-1:0] sum_of_three(input logic [SUM_BITS-1:0] a,
                                                       input logic [SUM_BITS-1:0] b,
                                                       input logic [SUM_BITS-1:0] c,
                                                       input logic                carry);
    logic [2*SUM_BITS-1:0] rows;
    rows = compress(a, b, c);
    return fast_sum(rows[SUM_BITS-1:0], rows[2*SUM_BITS-1:SUM_BITS] | SUM_BITS'(carry));
  endfunction

  assign span_wide     = fast_minus(SUM_BITS'(measure_held), SUM_BITS'(gain_low));
  assign reach_wide    = sum_of_three(SUM_BITS'(gain_target), SUM_BITS'(measure_held),
                                      ~(SUM_BITS'(gain_low) << 1), 1'b1);
  assign above_minimum = sum_of_three(SUM_BITS'(measure_held), ~SUM_BITS'(gain_low),
                                      SUM_BITS'(1 - GAIN_COUNT_MIN), 1'b0);
  assign below_maximum = sum_of_three(SUM_BITS'(gain_low), ~SUM_BITS'(measure_held),
                                      SUM_BITS'(GAIN_COUNT_MAX + 1), 1'b0);

  assign reach          = $signed(reach_wide[MEASURE_BITS+1:0]);
  assign gain_in_bounds = !above_minimum[SUM_BITS-1] && !below_maximum[SUM_BITS-1];
  assign preset_in_bounds = (gain_count >= 8'(GAIN_COUNT_MIN)) && (gain_count <= 8'(GAIN_COUNT_MAX));

  localparam int START_OFFSET = (GAIN_FINE_HIGH - GAIN_FINE_LOW) - GAIN_FINE_LOW;

  assign start_in_range = (prediction >= 16'(START_OFFSET)) && (prediction <= 16'(START_OFFSET + 127));
  assign start_code     = 7'(prediction - 16'(START_OFFSET));

  vintap_divider predictor (
    .fref      (fref),
    .rst_n     (reset_n),
    .armed     (stale),
    .start     (divide || divide_idle),
    .numerator (NUM_WIDTH'(reach_held) * NUM_WIDTH'(GAIN_FINE_HIGH - GAIN_FINE_LOW) + NUM_WIDTH'(gain_count >> 1)),
    .divisor   (gain_count),
    .quotient  (prediction),
    .busy      ()
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  state_t     state_next;
  logic [5:0] cycle_count;
  logic [2:0] trial;
  logic [5:0] search;
  logic       valid;
  logic       dividing_last;

  logic [5:0] cycle_next;
  logic [2:0] trial_next;
  logic [5:0] search_next;
  logic [5:0] band_next;
  logic [6:0] fine_target;
  logic       dco_next;
  logic       waiting_next;
  logic       lock_clear;
  logic       count_restart;
  logic       restart_clear;
  logic       gain_load;

  always_comb begin
    state_next    = state;
    cycle_next    = cycle_count + 6'd1;
    trial_next    = trial;
    search_next   = search;
    band_next     = band;
    fine_target   = fine;
    dco_next      = dco_en;
    waiting_next  = 1'b0;
    load_gear     = waiting && state == STATE_TRACK;
    lock_clear    = 1'b0;
    count_restart = 1'b0;
    restart_clear = 1'b0;
    gain_load     = 1'b0;
    divide        = 1'b0;

    if (!enable || restart) begin
      state_next  = STATE_IDLE;
      fine_target = fine_preset;
      band_next   = band_preset;
      dco_next    = preset_mode && oscillator_on;
      lock_clear  = 1'b1;
    end else begin
      case (state)
        STATE_IDLE: begin
          cycle_next    = '0;
          band_next     = band_preset;
          fine_target   = fine_preset;
          dco_next      = 1'b1;
          restart_clear = 1'b1;
          if (preset_mode) begin
            if (!preset_in_bounds) begin
              state_next = STATE_FAIL;
              dco_next   = 1'b0;
            end else if (valid) begin
              state_next   = state_t'(start_track ? STATE_TRACK : STATE_ACQUIRE);
              load_gear    = start_track;
              waiting_next = 1'b1;
            end else begin
              state_next = STATE_DIVIDE;
            end
          end else begin
            state_next  = STATE_BIAS;
            band_next   = 6'(BAND_START);
            fine_target = 7'(FINE_START);
          end
        end

        STATE_BIAS: begin
          if (cycle_count == 6'(BIAS_CYCLES - 1)) begin
            state_next  = STATE_BAND;
            cycle_next  = '0;
            trial_next  = '0;
            search_next = '0;
          end
        end

        // Binary search from the top bit, keeping a bit while the DCO runs
        // at or above N times FREF, then the other band of the pair. Each
        // trial is judged from registers a cycle after its result is kept.
        STATE_BAND: begin
          if (cycle_count == 6'(TRIAL_LAST + 1)) begin
            cycle_next  = '0;
            trial_next  = trial + 3'd1;
            search_next = held_faster ? band : search;
            if (trial < 3'd5) begin
              band_next = (held_faster ? band : search) | (6'd16 >> trial);
            end else if (trial == 3'd5 && !(held_faster && band == 6'd63)) begin
              band_next = held_faster ? band + 6'd1 : band - 6'd1;
            end else begin
              band_next   = (trial == 3'd6 && !take_held) ? last_band : band;
              state_next  = STATE_GAIN;
              trial_next  = '0;
              fine_target = 7'(GAIN_FINE_LOW);
            end
          end
        end

        // The low code is measured first and needs no decision. The high
        // code is kept, its gain and bounds are registered, and then judged.
        STATE_GAIN: begin
          if (trial == 3'd0 && cycle_count == 6'(GAIN_LAST)) begin
            cycle_next  = '0;
            trial_next  = 3'd1;
            fine_target = 7'(GAIN_FINE_HIGH);
          end else if (cycle_count == 6'(GAIN_LAST + 1)) begin
            gain_load = 1'b1;
          end else if (cycle_count == 6'(GAIN_LAST + 2)) begin
            cycle_next = '0;
            if (!gain_fit) begin
              state_next = STATE_FAIL;
              dco_next   = 1'b0;
            end else begin
              state_next = STATE_DIVIDE;
            end
          end
        end

        STATE_DIVIDE: begin
          cycle_next = cycle_count;
          divide     = stale;
          if (valid) begin
            if (preset_mode) begin
              state_next   = state_t'(start_track ? STATE_TRACK : STATE_ACQUIRE);
              load_gear    = start_track;
              fine_target  = fine_preset;
              band_next    = band_preset;
              waiting_next = 1'b1;
            end else if (!start_in_range) begin
              state_next = STATE_FAIL;
              dco_next   = 1'b0;
            end else begin
              state_next   = STATE_ACQUIRE;
              fine_target  = start_code;
              waiting_next = 1'b1;
            end
          end
        end

        STATE_ACQUIRE, STATE_TRACK: begin
          cycle_next = cycle_count;
          if (word_changed || loss) begin
            lock_clear    = 1'b1;
            count_restart = loss;
            if (loss && restarts == 2'(RESTART_LIMIT)) begin
              state_next = STATE_FAIL;
              dco_next   = 1'b0;
            end else if (preset_mode) begin
              state_next  = STATE_DIVIDE;
              fine_target = fine_preset;
            end else begin
              state_next  = STATE_BAND;
              cycle_next  = '0;
              trial_next  = '0;
              search_next = '0;
              band_next   = 6'(BAND_START);
              fine_target = 7'(FINE_START);
            end
          end else if (state == STATE_ACQUIRE && shift) begin
            state_next = STATE_TRACK;
          end
        end

        STATE_FAIL: begin
          cycle_next = cycle_count;
          dco_next   = 1'b0;
          if (word_changed)
            state_next = STATE_IDLE;
        end

        default: state_next = STATE_IDLE;
      endcase

      // a new word restarts calibration
      if (word_changed && (state == STATE_BAND || state == STATE_GAIN || state == STATE_DIVIDE)) begin
        if (preset_mode) begin
          state_next = STATE_DIVIDE;
        end else begin
          state_next  = STATE_BAND;
          cycle_next  = '0;
          trial_next  = '0;
          search_next = '0;
          band_next   = 6'(BAND_START);
          fine_target = 7'(FINE_START);
        end
      end
    end
  end

  // Coefficients follow a written gain while idle, so a preset start does not
  // wait for the division. A new gain restarts a division that runs.
  assign divide_idle = state == STATE_IDLE && preset_in_bounds && stale;

  // filter held outside the loop and in the waiting cycle, and reloaded as
  // the loop is left
  assign load      = !looping || !enable || restart || word_changed || loss;
  assign load_fine = fine_target;

  // The count choice distrusts its prediction after every cycle in which the
  // sequencer may move the band or the code, and while the DCO is off. BIAS
  // counts too, because band trials read the capture a cycle later and the
  // first of them repeats the last sample of BIAS.
  assign step = !dco_en || waiting || state == STATE_IDLE || state == STATE_BIAS
             || state == STATE_DIVIDE
             || (state == STATE_BAND && cycle_count >= 6'(TRIAL_LAST))
             || (state == STATE_GAIN && cycle_count >= 6'(GAIN_LAST))
             || (looping && load);

  // ---------------------------------------------------------------------------
  // Bias filter bypass
  // ---------------------------------------------------------------------------

  // The filter is bypassed outside the loop states, where calibration needs a
  // settled bias line, and for BYPASS_CYCLES after every DCO start.
  logic                    dco_start;
  logic [BYPASS_WIDTH-1:0] bypass_count;
  logic                    bypass_next;

  assign dco_start   = dco_next && !dco_en;
  assign bypass_next = (state_next != STATE_ACQUIRE && state_next != STATE_TRACK)
                    || dco_start || bypass_count != '0;

  // ---------------------------------------------------------------------------
  // Clock gate of the results
  // ---------------------------------------------------------------------------

  // Trial and gain results are written only at the cycle counts below and by
  // a gain write, and hold through the loop. The conditions of each register
  // stay in its own assignment. The count is compared a cycle ahead, on
  // cycle_next, so that the enable comes from registers.
  logic gain_rewrite;
  logic results_open;
  logic results_clock;

  assign gain_rewrite = gain_write && gain_written != gain_count
                     && state != STATE_GAIN && state != STATE_DIVIDE;

  always_ff @(negedge fref or negedge reset_n) begin
    if (!reset_n)
      results_open <= 1'b0;
    else
      results_open <= cycle_next == 6'(BAND_SETTLE_CYCLES - 1)
                   || cycle_next == 6'(TRIAL_LAST) || cycle_next == 6'(TRIAL_LAST + 1)
                   || cycle_next == 6'(GAIN_LAST)  || cycle_next == 6'(GAIN_LAST + 1);
  end

  vintap_clock_gate results_gate (
    .clock       (fref),
    .enable      (results_open || gain_write),
    .gated_clock (results_clock)
  );

  always_ff @(negedge results_clock or negedge reset_n) begin
    if (!reset_n) begin
      rv_start     <= '0;
      measure_held <= '0;
      last_band    <= '0;
      last_measure <= '0;
      last_faster  <= 1'b0;
      gain_low     <= '0;
      reach_held   <= '0;
      gain_fit     <= 1'b0;
      gain_count   <= 8'(GAIN_RESET);
    end else begin
      if (cycle_count == 6'(BAND_SETTLE_CYCLES - 1))
        rv_start <= rv;

      if (cycle_count == 6'(TRIAL_LAST) || cycle_count == 6'(GAIN_LAST))
        measure_held <= measured;

      if (state == STATE_BAND && cycle_count == 6'(TRIAL_LAST + 1) && trial == 3'd5) begin
        last_band    <= band;
        last_measure <= measure_held;
        last_faster  <= held_faster;
      end

      if (state == STATE_GAIN && cycle_count == 6'(GAIN_LAST) && trial == 3'd0)
        gain_low <= measured;

      if (gain_load) begin
        gain_count <= span_wide[SUM_BITS-1] ? 8'd0 : span_wide[SUM_BITS-2:8] != '0 ? 8'd255 : span_wide[7:0];
        reach_held <= (MEASURE_BITS+1)'(reach);
        gain_fit   <= gain_in_bounds && !reach_wide[SUM_BITS-1];
      end else if (gain_rewrite) begin
        gain_count <= gain_written;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge fref or negedge reset_n) begin
    if (!reset_n) begin
      state         <= STATE_IDLE;
      cycle_count   <= '0;
      trial         <= '0;
      search        <= '0;
      band          <= 6'(BAND_START);
      dco_en        <= 1'b0;
      bias_bypass   <= 1'b1;
      bypass_count  <= '0;
      waiting       <= 1'b0;
      aligning      <= 1'b0;
      lock          <= 1'b0;
      loss          <= 1'b0;
      cal_fail      <= 1'b0;
      lock_count    <= '0;
      wide_count    <= '0;
      rail_count    <= '0;
      restarts      <= '0;
      rv_last       <= '0;
      rv_before     <= '0;
      wraps         <= '0;
      valid         <= 1'b0;
      stale         <= 1'b1;
      dividing_last <= 1'b0;
    end else begin
      state       <= state_next;
      cycle_count <= cycle_next;
      trial       <= trial_next;
      search      <= search_next;
      band        <= band_next;
      dco_en      <= dco_next;
      bias_bypass <= bypass_next;
      waiting     <= waiting_next;
      aligning    <= waiting && enable && !restart && !word_changed;
      cal_fail    <= state_next == STATE_FAIL;
      rv_last     <= rv;

      // wraps of a trial
      rv_before <= rv_last;
      if (cycle_count == 6'(BAND_SETTLE_CYCLES))
        wraps <= '0;
      else
        wraps <= wraps + 5'(wrap_pending);

      // bypass after a DCO start
      if (dco_start)
        bypass_count <= BYPASS_WIDTH'(BYPASS_CYCLES - 1);
      else if (bypass_count != '0)
        bypass_count <= bypass_count - 1'b1;

      // coefficient validity
      dividing_last <= dividing;
      // a gain that changes while a division runs asks for another one
      if (gain_load || gain_rewrite) begin
        valid      <= 1'b0;
        stale      <= 1'b1;
      end else if (divide || divide_idle) begin
        stale      <= 1'b0;
      end else if (dividing_last && !dividing) begin
        valid      <= !stale;
      end

      // lock, loss of lock and restarts
      loss <= lost && !lock_clear;
      if (lock_clear || !looping) begin
        lock       <= 1'b0;
        lock_count <= '0;
        wide_count <= '0;
        rail_count <= '0;
      end else begin
        lock       <= lock_next;
        lock_count <= !in_lock_window ? '0 : (lock_count == 6'(LOCK_CYCLES)) ? lock_count : lock_count + 6'd1;
        wide_count <= !wide ? '0 : (wide_count == 5'(UNLOCK_CYCLES)) ? wide_count : wide_count + 5'd1;
        rail_count <= !at_rail ? '0 : (rail_count == 5'(RAIL_CYCLES)) ? rail_count : rail_count + 5'd1;
      end

      if (restart_clear || word_changed || (shift && !load))
        restarts <= '0;
      else if (count_restart && restarts != 2'(RESTART_LIMIT))
        restarts <= restarts + 2'd1;
    end
  end

endmodule

`default_nettype wire

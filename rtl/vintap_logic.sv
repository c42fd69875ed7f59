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

  output logic [4:0] band,
  output logic [6:0] fine,
  output logic       dco_en,
  output logic       lock,
  output logic       cal_fail,

  output logic [7:0] phase_error,
  output logic       gear
);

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

  state_t                   state;
  logic                     enable;
  logic                     restart;
  logic [3:0]               word;
  logic                     word_changed;
  logic [4:0]               band_preset;
  logic [6:0]               fine_preset;
  logic [7:0]               gain;
  logic                     preset_mode;
  logic                     start_track;
  logic                     hold_gear;
  logic                     oscillator_on;
  logic [8*COEFF_BYTES-1:0] coefficients;

  vintap_regs regs (
    .fref         (fref),
    .rst_n        (reset_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .gear         (gear),
    .state        (state),
    .band_active  (band),
    .fine_active  (fine),
    .enable       (enable),
    .restart      (restart),
    .word         (word),
    .word_changed (word_changed),
    .band_preset  (band_preset),
    .fine_preset  (fine_preset),
    .gain         (gain),
    .preset_mode  (preset_mode),
    .start_track  (start_track),
    .hold_gear    (hold_gear),
    .oscillator_on (oscillator_on),
    .coefficients (coefficients)
  );

  // ---------------------------------------------------------------------------
  // Variable phase
  // ---------------------------------------------------------------------------

  logic [PHASE_WIDTH-1:0] rv;
  logic [7:0]             bubbles;

  vintap_capture capture (
    .fref          (fref),
    .rst_n         (reset_n),
    .history_clear (!dco_en),
    .phase         (phase),
    .count         (count),
    .rv            (rv),
    .bubbles       (bubbles)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // Entering the loop takes two cycles. The capture of the waiting cycle can
  // predate the DCO start in preset mode, so the reference is aligned to the
  // capture after it, and the filter holds its preset until then.
  state_t     state_next;
  logic [5:0] bias_count;
  logic       running;
  logic       leave;
  logic       start_loop;
  logic       waiting;
  logic       aligning;
  logic       load;
  logic       load_track;
  logic       gear_shift;

  assign running = (state == STATE_ACQUIRE) || (state == STATE_TRACK);
  assign leave   = !enable || restart;

  always_comb begin
    state_next = state;
    start_loop = 1'b0;

    if (leave) begin
      state_next = STATE_IDLE;
    end else begin
      case (state)
        STATE_IDLE: begin
          if (preset_mode) begin
            start_loop = 1'b1;
            if (start_track)
              state_next = STATE_TRACK;
            else
              state_next = STATE_ACQUIRE;
          end else begin
            state_next = STATE_BIAS;
          end
        end

        STATE_BIAS: begin
          if (bias_count == 6'(BIAS_CYCLES - 1)) begin
            start_loop = 1'b1;
            state_next = STATE_ACQUIRE;
          end
        end

        STATE_ACQUIRE: begin
          if (word_changed) begin
            start_loop = 1'b1;
            state_next = STATE_ACQUIRE;
          end else if (gear_shift) begin
            state_next = STATE_TRACK;
          end
        end

        STATE_TRACK: begin
          if (word_changed) begin
            start_loop = 1'b1;
            state_next = STATE_ACQUIRE;
          end
        end

        // nothing enters FAIL yet, so cal_fail stays low
        STATE_FAIL: ;

        default: state_next = STATE_IDLE;
      endcase
    end
  end

  assign load       = !running || waiting || leave || start_loop;
  assign load_track = state_next == STATE_TRACK;

  // Lock is the tracking state alone until lock detection is built
  always_ff @(negedge fref or negedge reset_n) begin
    if (!reset_n) begin
      state      <= STATE_IDLE;
      bias_count <= '0;
      waiting    <= 1'b0;
      aligning   <= 1'b0;
      dco_en     <= 1'b0;
      lock       <= 1'b0;
      cal_fail   <= 1'b0;
      band       <= BAND_RESET;
    end else begin
      state      <= state_next;
      bias_count <= (state == STATE_BIAS) ? bias_count + 6'd1 : '0;
      waiting    <= start_loop;
      aligning   <= waiting && !leave && !start_loop;
      dco_en     <= (state_next == STATE_BIAS) || (state_next == STATE_ACQUIRE)
                 || (state_next == STATE_TRACK)
                 || ((state_next == STATE_IDLE) && preset_mode && (enable || oscillator_on));
      lock       <= state_next == STATE_TRACK;
      cal_fail   <= state_next == STATE_FAIL;

      if (load)
        band <= band_preset;
    end
  end

  // ---------------------------------------------------------------------------
  // Phase detector
  // ---------------------------------------------------------------------------

  logic        [PHASE_WIDTH-1:0] rr;
  logic        [PHASE_WIDTH-1:0] rr_now;
  logic signed [PHASE_WIDTH-1:0] phi;

  assign rr_now = aligning ? rv : rr;
  assign phi    = $signed(rr_now - rv + PHASE_WIDTH'(1));

  always_ff @(negedge fref or negedge reset_n) begin
    if (!reset_n)
      rr <= '0;
    else
      rr <= rr_now + {1'b0, word, 4'd0};
  end

  assign phase_error = (!running || waiting) ? 8'd0
                     : (phi > 9'sd127)        ? 8'd127
                     : (phi < -9'sd128)       ? 8'h80
                     :                          phi[7:0];

  // ---------------------------------------------------------------------------
  // Loop filter
  // ---------------------------------------------------------------------------

  vintap_filter filter (
    .fref         (fref),
    .rst_n        (reset_n),
    .load         (load),
    .load_gear    (load_track),
    .hold_gear    (hold_gear),
    .fine_preset  (fine_preset),
    .phase_error  (phi),
    .coefficients (coefficients),
    .fine         (fine),
    .gear         (gear),
    .gear_shift   (gear_shift)
  );

endmodule

`default_nettype wire

// -----------------------------------------------------------------------------
// vintap_filter.sv   proportional-integral loop filter with two gears
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module vintap_filter
  import vintap_pkg::*;
(
  input  logic                          fref,
  input  logic                          rst_n,
  input  logic                          load,
  input  logic                          load_gear,
  input  logic                          hold_gear,
  input  logic [6:0]                    fine_preset,
  input  logic signed [PHASE_WIDTH-1:0] phase_error,
  input  logic [8*COEFF_BYTES-1:0]      coefficients,
  output logic [6:0]                    fine,
  output logic                          gear,
  output logic                          gear_shift
);

  localparam int SETTLE_WIDTH = $clog2(GEAR_CYCLES);

  // y = alpha phi_E + I with I += rho phi_E, kept as level = fine_start + I + 1/2
  logic signed [LEVEL_WIDTH-1:0]  level;
  logic        [SETTLE_WIDTH-1:0] settle_count;

  // ---------------------------------------------------------------------------
  // Gains of the gear in use
  // ---------------------------------------------------------------------------

  logic [23:0] alpha;
  logic [23:0] rho;
  logic [23:0] alpha_track;

  assign alpha_track = coefficients[8*ALPHA_TRK +: 24];
  assign alpha       = gear ? alpha_track : coefficients[8*ALPHA_ACQ +: 24];
  assign rho         = gear ? coefficients[8*RHO_TRK +: 24] : coefficients[8*RHO_ACQ +: 24];

  // ---------------------------------------------------------------------------
  // Gear shift
  // ---------------------------------------------------------------------------

  logic small_error;

  assign small_error = (phase_error >= -PHASE_WIDTH'(GEAR_WINDOW))
                    && (phase_error <=  PHASE_WIDTH'(GEAR_WINDOW));
  assign gear_shift  = !load && !gear && !hold_gear && small_error
                    && (settle_count == SETTLE_WIDTH'(GEAR_CYCLES - 1));

  // ---------------------------------------------------------------------------
  // Shift-add datapath
  // ---------------------------------------------------------------------------

  logic        [2:0][SUM_WIDTH-1:0] alpha_term;
  logic        [2:0][SUM_WIDTH-1:0] rho_term;
  logic        [2:0][SUM_WIDTH-1:0] handover_add;
  logic        [2:0][SUM_WIDTH-1:0] handover_sub;
  logic signed [SUM_WIDTH-1:0]      level_wide;
  logic signed [SUM_WIDTH-1:0]      output_sum;
  logic signed [SUM_WIDTH-1:0]      level_sum;
  logic signed [SUM_WIDTH-1:0]      rounded;
  logic        [6:0]                fine_next;

  // The shift cycle still uses the acquisition gains, and the level takes the
  // difference of the two proportional terms so the next output is smooth.
  for (genvar t = 0; t < 3; t++) begin : terms
    assign alpha_term[t]   = SUM_WIDTH'(gain_term(alpha[8*t +: 8], phase_error));
    assign rho_term[t]     = SUM_WIDTH'(gain_term(rho[8*t +: 8], phase_error));
    assign handover_add[t] = gear_shift ? alpha_term[t] : '0;
    assign handover_sub[t] = gear_shift ? SUM_WIDTH'(gain_term(alpha_track[8*t +: 8], phase_error)) : '0;
  end

  // each sum is one expression, so it maps to a single adder tree
  assign level_wide = SUM_WIDTH'(level);

  assign output_sum = level_wide
                    + alpha_term[0] + alpha_term[1] + alpha_term[2]
                    + rho_term[0]   + rho_term[1]   + rho_term[2];

  assign level_sum  = level_wide
                    + rho_term[0]     + rho_term[1]     + rho_term[2]
                    + handover_add[0] + handover_add[1] + handover_add[2]
                    - handover_sub[0] - handover_sub[1] - handover_sub[2];

  assign rounded    = output_sum >>> FINE_FRAC;
  assign fine_next  = (rounded < 0)   ? 7'd0
                    : (rounded > 127) ? 7'd127
                    :                   rounded[6:0];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      level        <= LEVEL_WIDTH'({FINE_RESET, 1'b1}) <<< (FINE_FRAC - 1);
      fine         <= FINE_RESET;
      gear         <= 1'b0;
      settle_count <= '0;
    end else if (load) begin
      level        <= LEVEL_WIDTH'({fine_preset, 1'b1}) <<< (FINE_FRAC - 1);
      fine         <= fine_preset;
      gear         <= load_gear;
      settle_count <= '0;
    end else begin
      level        <= saturate_level(level_sum);
      fine         <= fine_next;

      if (gear_shift)
        gear <= 1'b1;

      if (gear || !small_error)
        settle_count <= '0;
      else if (settle_count != SETTLE_WIDTH'(GEAR_CYCLES - 1))
        settle_count <= settle_count + 1'b1;
    end
  end

endmodule

`default_nettype wire

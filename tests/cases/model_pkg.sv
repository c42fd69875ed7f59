// -----------------------------------------------------------------------------
// model_pkg.sv    loop constants of the model tests
// -----------------------------------------------------------------------------

package vintap_pkg;

  localparam int PHASE_WIDTH        = 9;
  localparam int PHI_CLIP           = 31;     // 1/16 UI
  localparam int COEFF_FRAC         = 12;

  localparam int BIAS_CYCLES        = 50;
  localparam int BAND_BITS          = 6;
  localparam int BAND_TRIAL_CYCLES  = 8;
  localparam int BAND_SETTLE_CYCLES = 4;
  localparam int BAND_START         = 32;
  localparam int FINE_START         = 64;
  localparam int GAIN_CYCLES        = 24;
  localparam int GAIN_FINE_LOW      = 32;
  localparam int GAIN_FINE_HIGH     = 96;
  localparam int GAIN_COUNT_MIN     = 24;
  localparam int GAIN_COUNT_MAX     = 240;
  localparam int DIVIDE_CYCLES      = 8;

  localparam int GEAR_CYCLES        = 48;
  localparam int GEAR_WINDOW        = 3;
  localparam int LOCK_CYCLES        = 32;
  localparam int LOCK_WINDOW        = 3;
  localparam int UNLOCK_CYCLES      = 16;
  localparam int UNLOCK_WINDOW      = 8;
  localparam int UNLOCK_LIMIT       = 2 * 16;
  localparam int RAIL_CYCLES        = 16;
  localparam int RESTART_LIMIT      = 3;

  `include "model_gains.svh"

endpackage

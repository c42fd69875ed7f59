// -----------------------------------------------------------------------------
// vintap_pkg.sv   loop constants, gains and state codes
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

package vintap_pkg;

  // ---------------------------------------------------------------------------
  // Phase words
  // ---------------------------------------------------------------------------

  // 5 integer bits and 4 fractional bits of a DCO period, modulo 32 UI
  localparam int         PHASE_WIDTH  = 9;

  // sampler code of the retiming edge without clock-buffer delay; the
  // ambiguity window runs from one code below it to the top code
  localparam logic [2:0] RETIME_CODE  = 3'd4;

  // ---------------------------------------------------------------------------
  // Sequencer and gears
  // ---------------------------------------------------------------------------

  localparam int         BIAS_CYCLES  = 50;
  // 16 cycles shift before the acquisition integrator has settled
  localparam int         GEAR_CYCLES  = 48;
  localparam int         GEAR_WINDOW  = 3;      // |phi_E| in 1/16 UI

  // codes 2 and 3 are kept for band search and gain measurement
  typedef enum logic [3:0] {
    STATE_IDLE    = 4'd0,
    STATE_BIAS    = 4'd1,
    STATE_ACQUIRE = 4'd4,
    STATE_TRACK   = 4'd5,
    STATE_FAIL    = 4'd15
  } state_t;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_WORD    = 3'd1;
  localparam logic [2:0] ADDR_STATUS  = 3'd2;
  localparam logic [2:0] ADDR_BAND    = 3'd3;
  localparam logic [2:0] ADDR_FINE    = 3'd4;
  localparam logic [2:0] ADDR_GAIN    = 3'd5;
  localparam logic [2:0] ADDR_TEST    = 3'd6;
  localparam logic [2:0] ADDR_COEFF   = 3'd7;

  localparam logic [3:0] WORD_MIN     = 4'd4;
  localparam logic [3:0] WORD_MAX     = 4'd8;
  localparam logic [3:0] WORD_RESET   = 4'd8;
  localparam logic [4:0] BAND_RESET   = 5'd16;
  localparam logic [6:0] FINE_RESET   = 7'd64;
  localparam logic [7:0] GAIN_RESET   = 8'd0;

  // ---------------------------------------------------------------------------
  // Filter gains
  // ---------------------------------------------------------------------------

  // Each gain is three term bytes: bit 7 enable, bit 6 negative, bits 4:0 the
  // shift s. A term is worth 2^s units of 2^-14 fine codes per 1/16 UI of phi_E.
  `include "vintap_gains.svh"

  localparam int         FINE_FRAC       = 14;
  localparam int         COEFF_BYTES     = 12;
  localparam int         ALPHA_ACQ       = 0;
  localparam int         RHO_ACQ         = 3;
  localparam int         ALPHA_TRK       = 6;
  localparam int         RHO_TRK         = 9;

  localparam logic [8*COEFF_BYTES-1:0] COEFF_RESET = {
    RHO_TRK_T2,   RHO_TRK_T1,   RHO_TRK_T0,
    ALPHA_TRK_T2, ALPHA_TRK_T1, ALPHA_TRK_T0,
    RHO_ACQ_T2,   RHO_ACQ_T1,   RHO_ACQ_T0,
    ALPHA_ACQ_T2, ALPHA_ACQ_T1, ALPHA_ACQ_T0
  };

  // Shifts above 20 are taken as 20. That is 64 codes per 1/16 UI, far above
  // any loop gain, and it keeps every sum exact in 33 bits.
  localparam int         SHIFT_LIMIT     = 20;
  localparam int         TERM_WIDTH      = PHASE_WIDTH + SHIFT_LIMIT + 1;
  localparam int         SUM_WIDTH       = TERM_WIDTH + 3;

  // The level holds fine_start + I + 1/2 code and saturates at -128 and
  // +256 codes, well outside the 0 to 127 output range.
  localparam int         LEVEL_WIDTH     = 9 + FINE_FRAC;
  localparam logic signed [SUM_WIDTH-1:0] LEVEL_LOW  = -(SUM_WIDTH'(1) <<< (FINE_FRAC + 7));
  localparam logic signed [SUM_WIDTH-1:0] LEVEL_HIGH =  (SUM_WIDTH'(1) <<< (FINE_FRAC + 8)) - 1;

  // ---------------------------------------------------------------------------
  // Shift-add arithmetic
  // ---------------------------------------------------------------------------

  function automatic logic signed [TERM_WIDTH-1:0] gain_term(
    input logic        [7:0]             code,
    input logic signed [PHASE_WIDTH-1:0] phi
  );
    logic signed [TERM_WIDTH-1:0] value;
    logic        [4:0]            shift;
    shift = (code[4:0] > 5'(SHIFT_LIMIT)) ? 5'(SHIFT_LIMIT) : code[4:0];
    value = {{(TERM_WIDTH-PHASE_WIDTH){phi[PHASE_WIDTH-1]}}, phi};
    value = value <<< shift;
    if (!code[7])
      value = '0;
    else if (code[6])
      value = -value;
    return value;
  endfunction

  function automatic logic signed [LEVEL_WIDTH-1:0] saturate_level(
    input logic signed [SUM_WIDTH-1:0] value
  );
    if (value > LEVEL_HIGH)
      return LEVEL_HIGH[LEVEL_WIDTH-1:0];
    else if (value < LEVEL_LOW)
      return LEVEL_LOW[LEVEL_WIDTH-1:0];
    else
      return value[LEVEL_WIDTH-1:0];
  endfunction

endpackage

`default_nettype wire

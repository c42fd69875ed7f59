// -----------------------------------------------------------------------------
// vintap_pkg.sv   loop constants, gains and state codes
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

package vintap_pkg;

  // ---------------------------------------------------------------------------
  // Phase words
  // ---------------------------------------------------------------------------

  // 5 integer and 4 fractional bits of a DCO period, modulo 32 UI
  localparam int PHASE_WIDTH        = 9;

  // |p| limit of the filter input in 1/16 UI, so p fits 6 bits
  localparam int PHI_CLIP           = 31;

  // sampler code at which the retime flop takes FREF
  localparam int RETIME_CODE        = 4;

  // count choice of a capture, and the counts it takes off
  localparam logic [1:0] TAKE_KEEP    = 2'd0;
  localparam logic [1:0] TAKE_LOW     = 2'd1;
  localparam logic [1:0] TAKE_TWO_LOW = 2'd2;
  localparam logic [1:0] TAKE_HIGH    = 2'd3;

  // reference moves by a UI where a capture finds its first side wrong
  localparam logic [1:0] SLIP_NONE = 2'd0;
  localparam logic [1:0] SLIP_UP   = 2'd1;
  localparam logic [1:0] SLIP_DOWN = 2'd2;

  function automatic logic [4:0] take_count(input logic [1:0] take);
    case (take)
      TAKE_LOW:     return 5'd1;
      TAKE_TWO_LOW: return 5'd2;
      TAKE_HIGH:    return 5'd31;
      default:      return 5'd0;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Filter words
  // ---------------------------------------------------------------------------

  // Coefficients are in 2^-COEFF_FRAC fine codes per 1/16 UI. The integrator
  // reaches the code INTEGRATOR_DELAY cycles after its sample.
  localparam int COEFF_FRAC         = 12;
  localparam int INTEGRATOR_DELAY   = 2;

  // fraction bits of the code that the sigma-delta carries into its mean
  localparam int DITHER_BITS        = 4;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // A trial counts BAND_TRIAL_CYCLES increments from the cycle that lies
  // BAND_SETTLE_CYCLES after a band or code change, and is judged two cycles
  // after its last increment. GAIN counts GAIN_CYCLES the same way.
  localparam int BIAS_CYCLES        = 50;
  localparam int BAND_BITS          = 6;
  localparam int BAND_TRIAL_CYCLES  = 8;
  localparam int BAND_SETTLE_CYCLES = 5;
  localparam int BAND_START         = 32;
  localparam int FINE_START         = 64;
  localparam int GAIN_CYCLES        = 24;
  localparam int GAIN_FINE_LOW      = 32;
  localparam int GAIN_FINE_HIGH     = 96;
  // gain counts of the DCO run 32 to 82 over the corners and words, so a
  // gain past twice the largest is a fault, not a corner
  localparam int GAIN_COUNT_MIN     = 24;
  localparam int GAIN_COUNT_MAX     = 160;
  localparam int DIVIDE_CYCLES      = 16;

  // The bias filter stays bypassed for this many cycles after the DCO
  // starts, because a preset start enters the loop a few cycles later.
  localparam int BYPASS_CYCLES      = 10;

  // windows and limits in 1/16 UI
  localparam int GEAR_CYCLES        = 48;
  localparam int GEAR_WINDOW        = 3;
  localparam int LOCK_CYCLES        = 32;
  localparam int LOCK_WINDOW        = 3;
  localparam int UNLOCK_CYCLES      = 16;
  localparam int UNLOCK_WINDOW      = 8;
  localparam int UNLOCK_LIMIT       = 32;
  localparam int RAIL_CYCLES        = 16;
  localparam int RESTART_LIMIT      = 3;

  typedef enum logic [3:0] {
    STATE_IDLE    = 4'd0,
    STATE_BIAS    = 4'd1,
    STATE_BAND    = 4'd2,
    STATE_GAIN    = 4'd3,
    STATE_ACQUIRE = 4'd4,
    STATE_TRACK   = 4'd5,
    STATE_DIVIDE  = 4'd6,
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
  localparam logic [2:0] ADDR_RESTART = 3'd7;

  localparam int WORD_MIN           = 4;
  localparam int WORD_MAX           = 8;
  localparam int WORD_RESET         = 8;
  localparam int GAIN_RESET         = 77;

  // ---------------------------------------------------------------------------
  // Gain numerators
  // ---------------------------------------------------------------------------

  // Each coefficient is NUM / gain_count, rounded half up, in 2^-COEFF_FRAC
  // fine codes per 1/16 UI.
  `include "vintap_gains.svh"

  localparam int NUM_WIDTH          = 21;

  // ---------------------------------------------------------------------------
  // Filter arithmetic
  // ---------------------------------------------------------------------------

  localparam int SUM_BITS           = 24;

  // carry-save step: sum row, then carry row
  function automatic logic [2*SUM_BITS-1:0] compress(input logic [SUM_BITS-1:0] a,
                                                     input logic [SUM_BITS-1:0] b,
                                                     input logic [SUM_BITS-1:0] c);
    return {(a & b | a & c | b & c) << 1, a ^ b ^ c};
  endfunction

  // Kogge-Stone sum, written out so that synthesis keeps the log-depth carry
  function automatic logic [SUM_BITS-1:0] fast_sum(input logic [SUM_BITS-1:0] a,
                                                   input logic [SUM_BITS-1:0] b);
    logic [SUM_BITS-1:0] generate_bits;
    logic [SUM_BITS-1:0] propagate_bits;
    logic [SUM_BITS-1:0] carry_generate;
    logic [SUM_BITS-1:0] carry_propagate;
    generate_bits   = a & b;
    propagate_bits  = a ^ b;
    carry_generate  = generate_bits;
    carry_propagate = propagate_bits;
    for (int span = 1; span < SUM_BITS; span = span * 2) begin
      carry_generate  = carry_generate | (carry_propagate & (carry_generate << span));
      carry_propagate = carry_propagate & ((carry_propagate << span) | ((SUM_BITS'(1) << span) - 1'b1));
    end
    return propagate_bits ^ (carry_generate << 1);
  endfunction

  // a - b in the same form, with a borrow-free flag: no_borrow is a >= b
  function automatic logic [SUM_BITS:0] fast_difference(input logic [SUM_BITS-1:0] a,
                                                        input logic [SUM_BITS-1:0] b);
    logic [SUM_BITS-1:0] generate_bits;
    logic [SUM_BITS-1:0] propagate_bits;
    logic [SUM_BITS-1:0] carry_generate;
    logic [SUM_BITS-1:0] carry_propagate;
    logic [SUM_BITS:0]   carry;
    generate_bits   = a & ~b;
    propagate_bits  = a ^ ~b;
    carry_generate  = generate_bits;
    carry_propagate = propagate_bits;
    for (int span = 1; span < SUM_BITS; span = span * 2) begin
      carry_generate  = carry_generate | (carry_propagate & (carry_generate << span));
      carry_propagate = carry_propagate & ((carry_propagate << span) | ((SUM_BITS'(1) << span) - 1'b1));
    end
    carry = {carry_generate | carry_propagate, 1'b1};
    return {carry[SUM_BITS], propagate_bits ^ carry[SUM_BITS-1:0]};
  endfunction

  function automatic logic [SUM_BITS-1:0] fast_minus(input logic [SUM_BITS-1:0] a,
                                                     input logic [SUM_BITS-1:0] b);
    logic [SUM_BITS:0] difference;
    difference = fast_difference(a, b);
    return difference[SUM_BITS-1:0];
  endfunction

endpackage

`default_nettype wire

// -----------------------------------------------------------------------------
// vintap_filter.sv   normalised proportional-integral filter, two gears
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// Loop equations as built. phi is in 1/16 UI. V and H are in 2^-F fine codes
// and A in 2^-(F-4) fine codes per 1/16 UI, with F = COEFF_FRAC. k counts
// FREF cycles, the first loop cycle k0 has phi = +1 by alignment, D is
// INTEGRATOR_DELAY (2) and B is DITHER_BITS (4).
//
//   p[k]       = clamp(phi[k], -PHI_CLIP, PHI_CLIP)
//   V[k0-D..]  = L * 2^F + 2^(F-1)                    (L start code)
//   y[k]       = floor(V[k-D] / 16) + A[k] p[k]
//   fine[k]    = clamp(floor(y[k] / 2^(F-4)) + c[k], 0, 127)
//                                                     (falling edge k+1)
//   c[k]       = carry of S[k-1] + f[k-1] out of B bits
//   S[k]       = (S[k-1] + f[k-1]) mod 2^B
//   f[k]       = floor(y[k] / 2^(F-4-B)) mod 2^B
//   V[k]       = V[k-1] + H[k] p[k]
//
// V is L + I + 1/2 code, so floor(y[k] / 2^(F-4)) is L + A p[k] + I[k-D]
// rounded half up. f is the fraction of y in B bits just below the code,
// and c is a first-order sigma-delta on it, so the mean code is y. A load
// clears S and f, so S[k0-1] = f[k0-1] = 0.
// Two cases hold values for a cycle: a bubbled sampler code keeps the code,
// the integrator and the sigma-delta (fine[k] = fine[k-1], V[k] = V[k-1],
// S[k] = S[k-1], f[k] = f[k-1]), and a code at the rail that p pushes
// against keeps the integrator (V[k] = V[k-1] when fine[k-1] is 127 and
// p[k] > 0, or fine[k-1] is 0 and p[k] < 0).
//
//   H[k] = R_acq, A[k] = A_acq                          acquisition
//   H[k] = R_acq + 16 (A_acq - A_trk)                   shift cycle k = s
//   H[k] = R_trk from s + 1, A[k] = A_trk from s + D    tracking
//
// The shift cycle s is the second cycle after the GEAR_CYCLES-th consecutive
// sample with |phi| <= GEAR_WINDOW in acquisition, provided hold_gear is low
// in the cycle between. The gear output and the TRACK state follow from s + 1.
// A step of A at s + D keeps y continuous, because the handover term reaches
// y in the same cycle.
//
// Coefficients for g = gain_count:
//   A = floor((floor(ALPHA_NUM / 16) + floor(g / 2)) / g)
//   R = floor((RHO_NUM + floor(g / 2)) / g)

module vintap_filter
  import vintap_pkg::*;
(
  input  logic                          fref,
  input  logic                          rst_n,

  input  logic [7:0]                    gain_count,
  input  logic                          divide,
  input  logic                          divide_armed,
  output logic                          dividing,

  input  logic                          load,
  input  logic                          load_gear,
  input  logic [6:0]                    load_fine,
  input  logic                          hold_gear,

  input  logic                          aligning,
  input  logic [2:0]                    fraction,
  input  logic [2:0]                    fraction_next,
  input  logic signed [PHASE_WIDTH-1:0] phase_error,
  input  logic [7:0]                    edge_mark,
  input  logic [2:0]                    segment,
  input  logic                          clean,
  input  logic [1:0]                    high_of [8],
  input  logic [7:0]                    above_of,
  input  logic [7:0]                    below_of,

  output logic [6:0]                    fine,
  output logic                          gear,
  output logic                          shift
);

  localparam int ALPHA_WIDTH = 11;
  localparam int RHO_WIDTH   = 12;
  localparam int LEVEL_WIDTH = COEFF_FRAC + 10;
  localparam int COUNT_WIDTH = $clog2(GEAR_CYCLES + 1);

  // ---------------------------------------------------------------------------
  // Coefficient division
  // ---------------------------------------------------------------------------

  function automatic logic [NUM_WIDTH-1:0] numerator(input int index);
    case (index)
      0:       return NUM_WIDTH'(ALPHA_ACQ_NUM / 16);
      1:       return NUM_WIDTH'(RHO_ACQ_NUM);
      2:       return NUM_WIDTH'(ALPHA_TRK_NUM / 16);
      default: return NUM_WIDTH'(RHO_TRK_NUM);
    endcase
  endfunction

  logic [15:0] quotient [4];
  logic [3:0]  busy;

  for (genvar c = 0; c < 4; c++) begin : coefficient
    vintap_divider divider (
      .fref      (fref),
      .rst_n     (rst_n),
      .armed     (divide_armed),
      .start     (divide),
      .numerator (numerator(c) + NUM_WIDTH'(gain_count >> 1)),
      .divisor   (gain_count),
      .quotient  (quotient[c]),
      .busy      (busy[c])
    );
  end

  logic [SUM_BITS-1:0] alpha_acq;
  logic [SUM_BITS-1:0] rho_acq;
  logic [SUM_BITS-1:0] alpha_trk;
  logic [SUM_BITS-1:0] rho_trk;
  logic [SUM_BITS-1:0] handover;

  assign dividing  = busy[0];
  assign alpha_acq = SUM_BITS'(quotient[0][ALPHA_WIDTH-1:0]);
  assign rho_acq   = SUM_BITS'(quotient[1][RHO_WIDTH-1:0]);
  assign alpha_trk = SUM_BITS'(quotient[2][ALPHA_WIDTH-1:0]);
  assign rho_trk   = SUM_BITS'(quotient[3][RHO_WIDTH-1:0]);

  // ---------------------------------------------------------------------------
  // Gear
  // ---------------------------------------------------------------------------

  // The shift is known a cycle ahead, so the words of the shift cycle can be
  // prepared in the cycle before it. A load cancels it, and the words of a
  // cycle after a load are not used.
  logic [COUNT_WIDTH-1:0] settle_count;
  logic [COUNT_WIDTH-1:0] settle_next;
  logic                   settle_full;
  logic                   small_error;
  logic                   gear_running;
  logic                   shift_due;

  assign small_error  = (phase_error >= -PHASE_WIDTH'(GEAR_WINDOW))
                     && (phase_error <=  PHASE_WIDTH'(GEAR_WINDOW));
  assign gear_running = gear || shift;
  assign shift_due    = settle_full && !gear_running && !hold_gear;

  always_comb begin
    if (load || gear_running || !small_error)
      settle_next = '0;
    else if (settle_count != COUNT_WIDTH'(GEAR_CYCLES))
      settle_next = settle_count + 1'b1;
    else
      settle_next = settle_count;
  end

  // ---------------------------------------------------------------------------
  // Odd multiples of the words of the next cycle
  // ---------------------------------------------------------------------------

  // The reference fraction is odd in the loop, because alignment sets it to
  // a sampled phase plus 1/16 UI. The fraction of p for sampler edge e is
  // then 2 i + 1 with i = fraction - e, so every product a capture can need
  // is an odd multiple of A or H, and they are all prepared a cycle ahead.
  logic [SUM_BITS-1:0] alpha_later;
  logic [SUM_BITS-1:0] eta_next;
  logic [SUM_BITS-1:0] alpha_odd [8];
  logic [SUM_BITS-1:0] eta_odd   [8];

  // A of the cycle after, whose multiples are rotated to the sampler edges in
  // the next cycle
  // tracking is gear || shift kept in a register of its own, so the
  // multiples start from registers.
  logic tracking;

  assign alpha_later = tracking ? alpha_trk : alpha_acq;
  assign eta_next    = tracking ? rho_trk : rho_acq;

  // word times 2 i + 1, as at most three positive terms
  function automatic logic [SUM_BITS-1:0] times(input logic [SUM_BITS-1:0] word, input int index);
    logic [2*SUM_BITS-1:0] rows;
    case (index)
      0:       return word;
      1:       return fast_sum(word, word << 1);
      2:       return fast_sum(word, word << 2);
      3:       return fast_minus(word << 3, word);
      4:       return fast_sum(word, word << 3);
      5:       rows = compress(word, word << 1, word << 3);
      6:       rows = compress(word, word << 2, word << 3);
      default: return fast_minus(word << 4, word);
    endcase
    return fast_sum(rows[SUM_BITS-1:0], rows[2*SUM_BITS-1:SUM_BITS]);
  endfunction

  // The handover word is fixed once the coefficients are divided, so its
  // multiples are kept apart and only picked for the shift cycle. Each one is
  // the one below plus twice the word, so they settle within ten cycles of a
  // division, long before a shift can come.
  logic [SUM_BITS-1:0] handover_odd [8];

  for (genvar i = 0; i < 8; i++) begin : odd
    assign alpha_odd[i] = times(alpha_later, i);
    assign eta_odd[i]   = shift_due ? handover_odd[i] : times(eta_next, i);
  end

  // ---------------------------------------------------------------------------
  // Registers of the cycle
  // ---------------------------------------------------------------------------

  logic signed [LEVEL_WIDTH-1:0] level;
  logic        [SUM_BITS-1:0]    alpha_multiple [8];
  logic        [SUM_BITS-1:0]    alpha_row      [8];
  logic        [SUM_BITS-1:0]    alpha_one;
  logic        [SUM_BITS-1:0]    alpha_top;
  logic        [SUM_BITS-1:0]    eta_multiple   [8];
  logic        [SUM_BITS-1:0]    base           [4];
  logic        [3:0]             base_over;
  logic        [3:0]             base_under;
  logic        [SUM_BITS-1:0]    step_up;
  logic        [SUM_BITS-1:0]    step_down;
  logic        [SUM_BITS-1:0]    integral_low;
  logic        [SUM_BITS-1:0]    integral_high;

  // ---------------------------------------------------------------------------
  // Code for every p
  // ---------------------------------------------------------------------------

  // p is odd in the loop, so y takes one of 32 values: base[j] + alpha_row[e],
  // where base[j] holds floor(V/16) + 16 A p_high for p_high = 0, 1, -2, -1
  // and alpha_row[e] is A times the fraction of p at sampler edge e. Every
  // code is formed from registers, and the edge and the integer part of phi
  // found for that edge only select one. Alignment is p = 1, the clip cases
  // p = 31 and -31.
  // Bases are held within 16 bits and rows stay below 2^15, so a code needs
  // 17 bits of its sum: bit 16 is the sign and bit 15 the top rail. A base
  // flagged over or under forces its rail. The carry of the sigma-delta is
  // added to every candidate, clamped, before the capture picks one.
  function automatic logic [6:0] code(input logic [SUM_BITS-1:0] value, input logic over,
                                      input logic under, input logic carry);
    logic bottom;
    logic top;
    bottom = under || (!over && value[16]);
    top    = over || value[15] || (carry && value[14:8] == 7'd127);
    if (bottom)
      return 7'd0;
    else if (top)
      return 7'd127;
    else
      return value[14:8] + 7'(carry);
  endfunction

  // the B bits of y below the code
  function automatic logic [DITHER_BITS-1:0] dither(input logic [SUM_BITS-1:0] value);
    return value[7 -: DITHER_BITS];
  endfunction

  logic                   dither_carry;
  logic [SUM_BITS-1:0]    sum_of [4][8];
  logic [SUM_BITS-1:0]    sum_align;
  logic [SUM_BITS-1:0]    sum_above;
  logic [SUM_BITS-1:0]    sum_below;
  logic [6:0]             code_of [4][8];
  logic [6:0]             code_align;
  logic [6:0]             code_above;
  logic [6:0]             code_below;
  logic [DITHER_BITS-1:0] dither_of [4][8];
  logic [DITHER_BITS-1:0] dither_align;
  logic [DITHER_BITS-1:0] dither_above;
  logic [DITHER_BITS-1:0] dither_below;

  for (genvar j = 0; j < 4; j++) begin : candidate_high
    for (genvar e = 0; e < 8; e++) begin : candidate_low
      assign sum_of[j][e]    = fast_sum(base[j], alpha_row[e]);
      assign code_of[j][e]   = code(sum_of[j][e], base_over[j], base_under[j], dither_carry);
      assign dither_of[j][e] = dither(sum_of[j][e]);
    end
  end

  assign sum_align  = fast_sum(base[0], alpha_one);
  assign sum_above  = fast_sum(base[1], alpha_top);
  assign sum_below  = fast_sum(base[2], alpha_one);
  assign code_align = code(sum_align, base_over[0], base_under[0], dither_carry);
  assign code_above = code(sum_above, base_over[1], base_under[1], dither_carry);
  assign code_below = code(sum_below, base_over[2], base_under[2], dither_carry);

  assign dither_align = dither(sum_align);
  assign dither_above = dither(sum_above);
  assign dither_below = dither(sum_below);

  logic [6:0]             code_of_edge   [8];
  logic [DITHER_BITS-1:0] dither_of_edge [8];
  logic [6:0]             code_linear;
  logic [DITHER_BITS-1:0] dither_linear;
  logic [6:0]             fine_next;

  // each edge picks its integer part or a clip case, then the segment
  // picks the edge
  always_comb begin
    for (int e = 0; e < 8; e++) begin
      code_of_edge[e]   = above_of[e] ? code_above : below_of[e] ? code_below : code_of[high_of[e]][e];
      dither_of_edge[e] = above_of[e] ? dither_above : below_of[e] ? dither_below : dither_of[high_of[e]][e];
    end
  end

  assign code_linear   = code_of_edge[segment];
  assign dither_linear = dither_of_edge[segment];

  always_comb begin
    if (aligning)
      fine_next = code_align;
    else if (!clean)
      fine_next = fine;
    else
      fine_next = code_linear;
  end

  // ---------------------------------------------------------------------------
  // Sigma-delta on the fraction
  // ---------------------------------------------------------------------------

  // The carry of the next cycle is formed from S and f as they are
  // registered and kept in a register of its own, so it leaves a flop and
  // only picks among candidates that wait for the capture. Formed from the
  // S and f registers in the cycle of its use, it left -0.05 ns of setup
  // slack at ss_100C_1v60.
  logic [DITHER_BITS-1:0] dither_sum;
  logic [DITHER_BITS-1:0] dither_fraction;
  logic [DITHER_BITS:0]   dither_total;
  logic [DITHER_BITS-1:0] dither_next;
  logic [DITHER_BITS:0]   dither_ahead;

  assign dither_total = {1'b0, dither_sum} + {1'b0, dither_fraction};
  assign dither_next  = aligning ? dither_align : dither_linear;
  assign dither_ahead = {1'b0, dither_total[DITHER_BITS-1:0]} + {1'b0, dither_next};

  // ---------------------------------------------------------------------------
  // Integrator
  // ---------------------------------------------------------------------------

  // H p of the sample is kept as two rows and summed in the next cycle, where
  // it gives V for the bases of the cycle after.
  logic [7:0]          multiple_hot;
  logic [SUM_BITS-1:0] eta_low;
  logic [1:0]          high;
  logic                above;
  logic                below;
  logic [SUM_BITS-1:0] eta_low_next;
  logic [SUM_BITS-1:0] eta_high_next;
  logic                rising;
  logic                falling;
  logic                hold;

  // edge e takes the multiple i = fraction - e
  always_comb begin
    eta_low = '0;
    high    = '0;
    for (int i = 0; i < 8; i++) begin
      multiple_hot[i] = edge_mark[3'(fraction - 3'(i))];
      eta_low         = eta_low | ({SUM_BITS{multiple_hot[i]}} & eta_multiple[i]);
    end
    for (int e = 0; e < 8; e++)
      high = high | ({2{edge_mark[e]}} & high_of[e]);
  end

  assign above = |(edge_mark & above_of);
  assign below = |(edge_mark & below_of);

  // the integrator stops while the code sits at the rail it is pushed to
  assign rising  = aligning || (phase_error > 0);
  assign falling = !aligning && (phase_error < 0);
  assign hold    = load || (!aligning && !clean) || (rising && fine == 7'd127) || (falling && fine == 7'd0);

  always_comb begin
    if (hold) begin
      eta_low_next  = '0;
      eta_high_next = '0;
    end else if (aligning) begin
      eta_low_next  = eta_multiple[0];
      eta_high_next = '0;
    end else if (above) begin
      eta_low_next  = eta_multiple[7];
      eta_high_next = eta_multiple[0] << 4;
    end else if (below) begin
      eta_low_next  = eta_multiple[0];
      eta_high_next = fast_minus('0, eta_multiple[0] << 5);
    end else begin
      eta_low_next  = eta_low;
      case (high)
        2'd0:    eta_high_next = '0;
        2'd1:    eta_high_next = eta_multiple[0] << 4;
        2'd2:    eta_high_next = fast_minus('0, eta_multiple[0] << 5);
        default: eta_high_next = fast_minus('0, eta_multiple[0] << 4);
      endcase
    end
  end

  logic [2*SUM_BITS-1:0] level_rows;
  logic [SUM_BITS-1:0]   level_next;
  logic [SUM_BITS-1:0]   level_load;
  logic [SUM_BITS-1:0]   base_next [4];

  assign level_rows = compress(SUM_BITS'(level), integral_low, integral_high);
  assign level_next = fast_sum(level_rows[SUM_BITS-1:0], level_rows[2*SUM_BITS-1:SUM_BITS]);
  assign level_load = SUM_BITS'({load_fine, 1'b1}) << (COEFF_FRAC - 1);

  // Bases are needed first in the aligning cycle. The waiting cycle before it
  // starts from the loaded level with empty integral rows, so the bases need
  // no load path of their own.

  // A base below -2^15 gives code 0 and one from 2^15 up code 127 with any
  // row, so a base is kept to 16 bits and the two cases as flags. The flags
  // come from the top five bits of the two rows, judged for either carry
  // into them, so only that carry and a select follow the rows.
  logic [3:0] over_next;
  logic [3:0] under_next;

  // Steps of the bases for the gear of the next cycle. The coefficients are
  // fixed for the loop, so the negation is taken from them ahead of time.
  logic gear_next;

  assign gear_next = load ? load_gear : gear_running;

  for (genvar j = 0; j < 4; j++) begin : bases
    logic [SUM_BITS-1:0]   step;
    logic [2*SUM_BITS-1:0] rows;
    assign step = (j == 0) ? '0
                : (j == 1) ? step_up
                : (j == 2) ? step_down << 1
                :            step_down;
    assign rows = compress(level_rows[SUM_BITS-1:0], level_rows[2*SUM_BITS-1:SUM_BITS], step);
    logic [SUM_BITS-1:0] low;
    logic signed [4:0]   top;
    logic                carry;
    assign base_next[j]  = SUM_BITS'($signed(fast_sum(rows[SUM_BITS-1:0], rows[2*SUM_BITS-1:SUM_BITS])) >>> 4);
    assign low           = fast_sum(SUM_BITS'(rows[SUM_BITS-6:0]), SUM_BITS'(rows[2*SUM_BITS-6:SUM_BITS]));
    assign carry         = low[SUM_BITS-5];
    assign top           = $signed(rows[SUM_BITS-1:SUM_BITS-5] + rows[2*SUM_BITS-1:2*SUM_BITS-5]);
    assign over_next[j]  = carry ? top >= 5'sd0  : top >= 5'sd1;
    assign under_next[j] = carry ? top <= -5'sd3 : top <= -5'sd2;
  end

  // ---------------------------------------------------------------------------
  // Clock gate of the prepared words
  // ---------------------------------------------------------------------------

  // The multiples, rows and handover words change only in an event cycle
  // below or in the WORDS_SETTLE cycles after it, so in a steady loop their
  // clock stops. handover_odd[7] settles last, nine cycles after its
  // quotient. The enable must settle by the rising edge and so comes from
  // registers. Alignment and shift_due reach the words within the cycle and
  // have terms of their own, settle_full standing in for shift_due, while
  // words_open holds words_settle != 0 a cycle ahead. The steps follow
  // gear_next, which load sets within the cycle, so they stay on FREF.
  localparam int WORDS_SETTLE = 9;

  logic       words_event;
  logic [3:0] words_settle;
  logic       words_open;
  logic       words_clock;

  assign words_event = load || divide || dividing || aligning || shift || shift_due;

  vintap_clock_gate words_gate (
    .clock       (fref),
    .enable      (words_open || aligning || settle_full),
    .gated_clock (words_clock)
  );

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      words_settle <= 4'(WORDS_SETTLE);
      words_open   <= 1'b1;
    end else if (words_event) begin
      words_settle <= 4'(WORDS_SETTLE);
      words_open   <= 1'b1;
    end else if (words_settle != '0) begin
      words_settle <= words_settle - 4'd1;
      words_open   <= words_settle != 4'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Prepared words
  // ---------------------------------------------------------------------------

  always_ff @(negedge words_clock or negedge rst_n) begin
    if (!rst_n) begin
      handover  <= '0;
      for (int i = 0; i < 8; i++)
        handover_odd[i] <= '0;
      alpha_one <= '0;
      alpha_top <= '0;
      for (int i = 0; i < 8; i++) begin
        alpha_multiple[i] <= '0;
        alpha_row[i]      <= '0;
        eta_multiple[i]   <= '0;
      end
    end else begin
      handover <= fast_minus(fast_sum(rho_acq, alpha_acq << 4), alpha_trk << 4);
      handover_odd[0] <= handover;
      for (int i = 1; i < 8; i++)
        handover_odd[i] <= fast_sum(handover_odd[i-1], handover << 1);

      for (int i = 0; i < 8; i++) begin
        alpha_multiple[i] <= alpha_odd[i];
        alpha_row[i]      <= alpha_multiple[3'(fraction_next - 3'(i))];
        eta_multiple[i]   <= eta_odd[i];
      end
      alpha_one <= alpha_multiple[0];
      alpha_top <= alpha_multiple[7];
    end
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      level         <= LEVEL_WIDTH'({7'(FINE_START), 1'b1}) << (COEFF_FRAC - 1);
      fine          <= 7'(FINE_START);
      gear          <= 1'b0;
      shift         <= 1'b0;
      settle_count  <= '0;
      settle_full   <= 1'b0;
      tracking      <= 1'b0;
      integral_low  <= '0;
      integral_high <= '0;
      for (int j = 0; j < 4; j++)
        base[j] <= '0;
      base_over     <= '0;
      base_under    <= '0;
      step_up       <= '0;
      step_down     <= '0;

      dither_sum      <= '0;
      dither_fraction <= '0;
      dither_carry    <= 1'b0;
    end else begin
      step_up    <= (gear_next ? alpha_trk : alpha_acq) << 8;
      step_down  <= gear_next ? fast_minus('0, alpha_trk << 8) : fast_minus('0, alpha_acq << 8);
      for (int j = 0; j < 4; j++)
        base[j] <= SUM_BITS'($signed(base_next[j][15:0]));
      base_over  <= over_next;
      base_under <= under_next;

      integral_low  <= eta_low_next;
      integral_high <= eta_high_next;

      gear          <= gear_next;
      shift         <= shift_due && !load;
      settle_count  <= settle_next;
      settle_full   <= small_error && !load && !gear_running && settle_count >= COUNT_WIDTH'(GEAR_CYCLES - 1);

      tracking      <= load ? load_gear : gear_running || shift_due;

      if (load) begin
        level <= LEVEL_WIDTH'(level_load);
        fine  <= load_fine;
      end else begin
        level <= LEVEL_WIDTH'(level_next);
        fine  <= fine_next;
      end

      if (load) begin
        dither_sum      <= '0;
        dither_fraction <= '0;
        dither_carry    <= 1'b0;
      end else if (aligning || clean) begin
        dither_sum      <= dither_total[DITHER_BITS-1:0];
        dither_fraction <= dither_next;
        dither_carry    <= dither_ahead[DITHER_BITS];
      end
    end
  end

endmodule

// -----------------------------------------------------------------------------
// Serial divider
// -----------------------------------------------------------------------------

// Long division, one quotient bit a cycle. The numerator must be below
// divisor * 2^16, so the partial remainder starts at numerator >> 16 and
// stays below the divisor. armed must be high in every cycle in which start
// can be high. It opens the clock gate in place of start, which settles too
// late for the gate's latch at the rising edge.
module vintap_divider
  import vintap_pkg::*;
(
  input  logic                 fref,
  input  logic                 rst_n,
  input  logic                 armed,
  input  logic                 start,
  input  logic [NUM_WIDTH-1:0] numerator,
  input  logic [7:0]           divisor,
  output logic [15:0]          quotient,
  output logic                 busy
);

  localparam int STEP_WIDTH = $clog2(DIVIDE_CYCLES + 1);

  logic [7:0]            remainder;
  logic [7:0]            divisor_held;
  logic [STEP_WIDTH-1:0] steps;
  logic [8:0]            partial;
  logic [SUM_BITS:0]     trial;
  logic                  quotient_bit;

  logic                  divider_clock;

  assign partial      = {remainder, quotient[15]};
  assign trial        = fast_difference(SUM_BITS'(partial), SUM_BITS'(divisor_held));
  assign quotient_bit = trial[SUM_BITS];
  assign busy         = steps != '0;

  vintap_clock_gate gate (
    .clock       (fref),
    .enable      (armed || busy),
    .gated_clock (divider_clock)
  );

  always_ff @(negedge divider_clock or negedge rst_n) begin
    if (!rst_n) begin
      remainder    <= '0;
      divisor_held <= '0;
      quotient     <= '0;
      steps        <= '0;
    end else if (start) begin
      remainder    <= 8'(numerator >> 16);
      divisor_held <= divisor;
      quotient     <= numerator[15:0];
      steps        <= STEP_WIDTH'(DIVIDE_CYCLES);
    end else if (busy) begin
      remainder    <= quotient_bit ? trial[7:0] : partial[7:0];
      quotient     <= {quotient[14:0], quotient_bit};
      steps        <= steps - 1'b1;
    end
  end

endmodule

`default_nettype wire

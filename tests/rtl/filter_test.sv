// -----------------------------------------------------------------------------
// filter_test.sv   loop equations, coefficient division and gear shift
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module filter_test;

  import vintap_pkg::*;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  logic [7:0] phase = 8'b0000_1111;
  logic [4:0] count = '0;

  vintap_logic dut (.*);

  initial seed = 32'h5EED_F117;

  // ---------------------------------------------------------------------------
  // Divider by hand
  // ---------------------------------------------------------------------------

  logic [NUM_WIDTH-1:0] numerator = '0;
  logic [7:0]           divisor = '0;
  logic                 start = 1'b0;
  logic [15:0]          quotient;
  logic                 busy;

  vintap_divider divider (
    .fref      (fref),
    .rst_n     (rst_n),
    .armed     (start),
    .start     (start),
    .numerator (numerator),
    .divisor   (divisor),
    .quotient  (quotient),
    .busy      (busy)
  );

  // In the logic, start comes from falling-edge registers, and the divider's
  // clock gate takes it at the rising edge, so it is set just after a falling
  // edge here.
  task automatic divide_case(input int value, input int by, input int expected);
    @(negedge fref);
    #1;
    numerator = NUM_WIDTH'(value);
    divisor   = 8'(by);
    start     = 1'b1;
    @(negedge fref);
    #1;
    start = 1'b0;
    repeat (DIVIDE_CYCLES + 1) @(negedge fref);
    #1;
    check(!busy && quotient == 16'(expected), $sformatf("%0d / %0d gives %0d (%0d)", value, by, expected, quotient));
  endtask

  // ---------------------------------------------------------------------------
  // Reference model of the loop equations
  // ---------------------------------------------------------------------------

  longint alpha_acq;
  longint alpha_trk;
  longint rho_acq;
  longint rho_trk;
  longint handover;

  longint level_now;      // V[k-1]
  longint level_before;   // V[k-2]
  int     fine_model;
  bit     gear_model;
  bit     gear_before;
  bit     shift_model;
  int     settle_model;
  bit     full_model;

  // sigma-delta as built, and two faults the comparison must tell from it:
  // no carry, and the carry of S[k-1] + f[k] in place of S[k-1] + f[k-1]
  localparam int DITHER_MASK = (1 << DITHER_BITS) - 1;

  int     dither_sum;
  int     dither_fraction;
  int     early_sum;
  int     fine_undithered;
  int     fine_early;

  function automatic longint coefficient(input longint value, input int gain);
    return (value + gain / 2) / gain;
  endfunction

  task automatic model_start(input int gain, input int start_fine);
    alpha_acq    = coefficient(ALPHA_ACQ_NUM / 16, gain);
    alpha_trk    = coefficient(ALPHA_TRK_NUM / 16, gain);
    rho_acq      = coefficient(RHO_ACQ_NUM, gain);
    rho_trk      = coefficient(RHO_TRK_NUM, gain);
    handover     = rho_acq + 16 * (alpha_acq - alpha_trk);
    level_now    = longint'(start_fine) * 4096 + 2048;
    level_before = level_now;
    fine_model   = start_fine;
    gear_model   = 1'b0;
    gear_before  = 1'b0;
    shift_model  = 1'b0;
    settle_model = 0;
    full_model   = 1'b0;

    dither_sum      = 0;
    dither_fraction = 0;
    early_sum       = 0;
    fine_undithered = start_fine;
    fine_early      = start_fine;
  endtask

  function automatic int clamp_code(input longint value);
    return (value < 0) ? 0 : (value > 127) ? 127 : int'(value);
  endfunction

  // one sample; a bubbled code holds the code and the integrator
  task automatic model_step(input int phi, input bit bubbled);
    longint alpha;
    longint eta;
    longint y;
    longint code;
    int     fraction;
    int     total;
    int     p;
    bit     running;
    bit     quiet;
    bit     due;
    int     settle_next;

    p       = (phi > PHI_CLIP) ? PHI_CLIP : (phi < -PHI_CLIP) ? -PHI_CLIP : phi;
    alpha   = gear_before ? alpha_trk : alpha_acq;
    eta     = shift_model ? handover : gear_model ? rho_trk : rho_acq;
    running = gear_model || shift_model;
    quiet   = phi >= -GEAR_WINDOW && phi <= GEAR_WINDOW;

    y        = (level_before >>> 4) + alpha * p;
    code     = y >>> 8;
    fraction = int'((y >>> (8 - DITHER_BITS)) & DITHER_MASK);

    level_before = level_now;
    if (!bubbled && !(p > 0 && fine_model == 127) && !(p < 0 && fine_model == 0))
      level_now = level_now + eta * p;
    if (!bubbled) begin
      total           = dither_sum + dither_fraction;
      fine_model      = clamp_code(code + (total >> DITHER_BITS));
      dither_sum      = total & DITHER_MASK;
      dither_fraction = fraction;

      total           = early_sum + fraction;
      fine_early      = clamp_code(code + (total >> DITHER_BITS));
      early_sum       = total & DITHER_MASK;
      fine_undithered = clamp_code(code);
    end

    settle_next  = (running || !quiet) ? 0 : (settle_model == GEAR_CYCLES) ? settle_model : settle_model + 1;
    due          = full_model && !running;
    gear_before  = gear_model;
    gear_model   = running;
    shift_model  = due;
    settle_model = settle_next;
    full_model   = settle_next == GEAR_CYCLES;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // A capture with variable phase rv. Sampler edges outside the retiming
  // window take the fixed count rule, so the count is set for the phase alone.
  task automatic drive_phase(input logic [PHASE_WIDTH-1:0] phase_word, input bit bubbled);
    int edge_index;
    edge_index = phase_word[3:1];
    count = phase_word[8:4] + 5'(edge_index >= RETIME_CODE);
    phase = '0;
    for (int j = 0; j < 4; j++)
      phase[(edge_index - j + 8) % 8] = 1'b1;
    if (bubbled)
      phase = 8'b0101_0101;
  endtask

  function automatic bit outside_window(input logic [PHASE_WIDTH-1:0] phase_word);
    return phase_word[3:1] < RETIME_CODE - 1 || phase_word[3:1] > RETIME_CODE + 1;
  endfunction

  // a phase error near the wanted one whose capture lies outside the window
  function automatic int usable(input int wanted, input logic [PHASE_WIDTH-1:0] reference_next);
    int found;
    int candidate;
    found = wanted;
    for (int offset = 14; offset >= 0; offset -= 2) begin
      candidate = wanted - offset;
      if (outside_window(reference_next - PHASE_WIDTH'(candidate)))
        found = candidate;
      candidate = wanted + offset;
      if (outside_window(reference_next - PHASE_WIDTH'(candidate)))
        found = candidate;
    end
    return found;
  endfunction

  function automatic int draw_odd(input int limit);
    int value;
    value = int'(random_word() % (2 * limit + 1)) - limit;
    return (value % 2 == 0) ? value + 1 : value;
  endfunction

  // ---------------------------------------------------------------------------
  // One run in preset mode with steered phase errors
  // ---------------------------------------------------------------------------

  task automatic run_equations(input int gain, input int start_fine, input int word, input string name);
    logic [PHASE_WIDTH-1:0] reference_next;
    logic [PHASE_WIDTH-1:0] start_word;
    int                     phi;
    int                     mismatches;
    int                     level_mismatches;
    int                     undithered_mismatches;
    int                     early_mismatches;
    int                     shift_cycle;
    int                     waited;
    bit                     stopped;
    bit                     bubbled;
    longint                 level_expected;

    pulse_reset();
    repeat (3) @(posedge fref);
    write_register(ADDR_GAIN, 8'(gain));
    write_register(ADDR_WORD, 8'(word));
    write_register(ADDR_FINE, 8'(start_fine));
    write_register(ADDR_TEST, 8'h09);
    repeat (2 * DIVIDE_CYCLES + 8) @(posedge fref);

    // coefficients against the package formula
    check(dut.filter.alpha_acq == alpha_of(ALPHA_ACQ_NUM, gain) && dut.filter.alpha_trk == alpha_of(ALPHA_TRK_NUM, gain)
          && dut.filter.rho_acq == rho_of(RHO_ACQ_NUM, gain) && dut.filter.rho_trk == rho_of(RHO_TRK_NUM, gain),
          $sformatf("%s: coefficients divided at gain %0d", name, gain));

    // steady DCO at N UI a cycle until the aligning cycle
    start_word = 9'd16 * 9'd3 + 9'd4;
    write_register(ADDR_CONTROL, 8'h01);
    waited = 0;
    while (!dut.aligning && waited < 100) begin
      start_word = start_word + PHASE_WIDTH'(16 * word);
      @(posedge fref);
      drive_phase(start_word, 1'b0);
      @(negedge fref);
      #1;
      waited++;
    end
    check(dut.aligning, $sformatf("%s: loop aligned", name));
    model_start(gain, start_fine);

    mismatches            = 0;
    level_mismatches      = 0;
    undithered_mismatches = 0;
    early_mismatches      = 0;
    shift_cycle      = -1;
    phi              = 1;
    bubbled          = 1'b0;
    stopped = 1'b0;
    for (int k = 0; k < 150 && !stopped; k++) begin
      // the aligning cycle reads +1 by construction
      model_step(k == 0 ? 1 : phi, bubbled);
      level_expected = level_before;

      // next capture: wild errors before lock, small ones for the shift,
      // moderate ones in tracking
      @(posedge fref);
      if (k == 0)
        reference_next = start_word + PHASE_WIDTH'(1 + 16 * word);
      else
        reference_next = dut.reference + PHASE_WIDTH'(16 * word);
      if (k < 24)
        phi = usable(draw_odd(44), reference_next);
      else if (k < 100)
        phi = usable(draw_odd(3), reference_next);
      else
        phi = usable(draw_odd(7), reference_next);
      bubbled = (k == 7 || k == 15 || k == 120);
      drive_phase(reference_next - PHASE_WIDTH'(phi), bubbled);

      @(negedge fref);
      #1;
      if (fine !== 7'(fine_model)) begin
        mismatches++;
        if (mismatches <= 3)
          $display("  %s cycle %0d: fine %0d, model %0d", name, k, fine, fine_model);
      end
      if (longint'(dut.filter.level) != level_expected)
        level_mismatches++;
      undithered_mismatches += fine !== 7'(fine_undithered);
      early_mismatches      += fine !== 7'(fine_early);
      if (gear && shift_cycle < 0)
        shift_cycle = k;
      stopped = dut.state != STATE_ACQUIRE && dut.state != STATE_TRACK;
    end

    check(mismatches == 0 && level_mismatches == 0,
          $sformatf("%s: %0d code and %0d integrator mismatches against the equations", name, mismatches,
                    level_mismatches));
    check(undithered_mismatches >= 10 && early_mismatches >= 10,
          $sformatf("%s: the code moves off the equations without the carry in %0d cycles and with it a cycle early in %0d",
                    name, undithered_mismatches, early_mismatches));
    check(shift_cycle > 24 + GEAR_CYCLES && gear && lock, $sformatf("%s: shifted at cycle %0d with lock", name, shift_cycle));
    write_register(ADDR_CONTROL, 8'h00);
  endtask

  function automatic longint alpha_of(input int value, input int gain);
    return coefficient(value / 16, gain);
  endfunction

  function automatic longint rho_of(input int value, input int gain);
    return coefficient(value, gain);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    release_reset();

    // floor((N + floor(g / 2)) / g) worked by hand
    divide_case(34654, 77, 450);
    divide_case(24417, 77, 317);
    divide_case(1000, 24, 41);
    divide_case(255, 240, 1);
    divide_case(0, 200, 0);

    run_equations(77, 64, 8, "gain 77, N = 8");
    run_equations(30, 40, 4, "gain 30, N = 4");
    run_equations(GAIN_COUNT_MAX, 100, 6, $sformatf("gain %0d, N = 6", GAIN_COUNT_MAX));

    report("filter_test");
    $finish;
  end

endmodule

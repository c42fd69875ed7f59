// -----------------------------------------------------------------------------
// filter_test.sv   loop filter arithmetic, gear shift and clamps
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module filter_test;

  import vintap_pkg::*;

  `include "harness.svh"

  // alpha_acq 1.25, rho_acq 0.1875, alpha_trk 0.5, rho_trk 0.0625 codes per 1/16 UI
  localparam logic [8*COEFF_BYTES-1:0] TEST_COEFFS = {
    8'h00, 8'h00, 8'h8A,
    8'hC0, 8'h80, 8'h8D,
    8'h00, 8'hCA, 8'h8C,
    8'h00, 8'h8C, 8'h8E
  };

  localparam longint ALPHA_ACQ_UNITS = 20480;
  localparam longint RHO_ACQ_UNITS   = 3072;
  localparam longint ALPHA_TRK_UNITS = 8192;
  localparam longint RHO_TRK_UNITS   = 1024;
  localparam longint ONE             = 1 << FINE_FRAC;
  localparam longint LEVEL_MAX       = longint'(LEVEL_HIGH);
  localparam longint LEVEL_MIN       = longint'(LEVEL_LOW);

  logic                          load = 1'b1;
  logic                          load_gear = 1'b0;
  logic                          hold_gear = 1'b0;
  logic [6:0]                    fine_preset = 7'd64;
  logic signed [PHASE_WIDTH-1:0] phase_error = '0;
  logic [8*COEFF_BYTES-1:0]      coefficients = TEST_COEFFS;
  logic [6:0]                    fine;
  logic                          gear;
  logic                          gear_shift;

  vintap_filter dut (
    .fref         (fref),
    .rst_n        (rst_n),
    .load         (load),
    .load_gear    (load_gear),
    .hold_gear    (hold_gear),
    .fine_preset  (fine_preset),
    .phase_error  (phase_error),
    .coefficients (coefficients),
    .fine         (fine),
    .gear         (gear),
    .gear_shift   (gear_shift)
  );

  // ---------------------------------------------------------------------------
  // Reference model in units of 2^-14 fine codes
  // ---------------------------------------------------------------------------

  // The level is fine_start + I + 1/2 code, saturated between LEVEL_LOW and
  // LEVEL_HIGH, and the output adds the new rho term to the stored level.
  longint model_level;
  longint model_output;
  int     model_fine;
  bit     model_gear;
  int     model_settle;

  function automatic longint saturate(input longint value);
    if (value > LEVEL_MAX)
      return LEVEL_MAX;
    if (value < LEVEL_MIN)
      return LEVEL_MIN;
    return value;
  endfunction

  function automatic longint floor_div(input longint value, input longint divisor);
    longint quotient;
    quotient = value / divisor;
    if ((value % divisor != 0) && (value < 0))
      quotient -= 1;
    return quotient;
  endfunction

  task automatic model_load(input int start, input bit start_gear);
    model_level    = start * ONE + ONE / 2;
    model_fine     = start;
    model_gear     = start_gear;
    model_settle   = 0;
  endtask

  task automatic model_step(input int phi);
    longint alpha;
    longint rho;
    longint rounded;
    bit     shift;
    alpha  = model_gear ? ALPHA_TRK_UNITS : ALPHA_ACQ_UNITS;
    rho    = model_gear ? RHO_TRK_UNITS   : RHO_ACQ_UNITS;
    shift  = !model_gear && !hold_gear && (phi >= -3) && (phi <= 3) && (model_settle == GEAR_CYCLES - 1);

    model_output = model_level + rho * phi + alpha * phi - ONE / 2;
    rounded      = floor_div(model_output + ONE / 2, ONE);
    model_fine   = (rounded < 0) ? 0 : (rounded > 127) ? 127 : int'(rounded);
    model_level  = saturate(model_level + rho * phi
                            + (shift ? (ALPHA_ACQ_UNITS - ALPHA_TRK_UNITS) * phi : 0));
    if (shift)
      model_gear = 1'b1;

    if (model_gear || phi < -3 || phi > 3)
      model_settle = 0;
    else if (model_settle < GEAR_CYCLES - 1)
      model_settle++;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  task automatic start_loop(input int start, input bit start_gear);
    @(posedge fref);
    load        = 1'b1;
    load_gear   = start_gear;
    fine_preset = 7'(start);
    @(negedge fref);
    #1;
    model_load(start, start_gear);
    check(fine == 7'(start) && gear == start_gear && longint'(dut.level) == model_level,
          $sformatf("load to fine %0d gear %0d", start, start_gear));
    @(posedge fref);
    load = 1'b0;
  endtask

  // phi is applied for one cycle and the code is checked after the falling edge
  task automatic step(input int phi, output int code, output longint sum);
    phase_error = PHASE_WIDTH'(phi);
    #1;
    sum = longint'(dut.output_sum) - ONE / 2;
    @(negedge fref);
    model_step(phi);
    #1;
    code = int'(fine);
    @(posedge fref);
  endtask

  task automatic step_checked(input int phi, input string name);
    int     code;
    longint sum;
    step(phi, code, sum);
    check(code == model_fine && gear == model_gear && longint'(dut.level) == model_level,
          $sformatf("%s: phi %0d fine %0d expected %0d, gear %0d/%0d, level %0d/%0d", name, phi,
                    code, model_fine, gear, model_gear, dut.level, model_level));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int     code;
  longint sum;
  longint sum_before;

  function automatic int draw(input int low, input int high);
    return low + int'(random_word() % (high - low + 1));
  endfunction

  initial begin
    seed = 32'h1F12_3457;
    release_reset();

    // hand-worked: 64 + I + 1.25 phi with I += 0.1875 phi
    start_loop(64, 1'b0);
    step(3, code, sum);
    check(code == 68 && sum == 68 * ONE + ONE * 5 / 16, $sformatf("step +3 gives 68 (fine %0d, y %0d)", code, sum));
    step(3, code, sum);
    check(code == 69 && sum == 68 * ONE + ONE * 14 / 16, $sformatf("step +3 gives 69 (fine %0d, y %0d)", code, sum));
    step(-1, code, sum);
    check(code == 64 && sum == 63 * ONE + ONE * 11 / 16, $sformatf("step -1 gives 64 (fine %0d, y %0d)", code, sum));

    // I returns to zero after +2, -2, so y = 61.5 exactly and rounds up
    start_loop(64, 1'b0);
    step(2, code, sum);
    check(code == 67 && sum == 66 * ONE + ONE * 14 / 16, $sformatf("step +2 gives 67 (fine %0d)", code));
    step(-2, code, sum);
    check(code == 62 && sum == 61 * ONE + ONE * 8 / 16, $sformatf("y 61.5 rounds to 62 (fine %0d)", code));

    // random phi against the model, acquisition and tracking
    start_loop(40, 1'b0);
    for (int k = 0; k < 300; k++)
      step_checked(draw(-12, 12), "random acquisition");
    start_loop(90, 1'b1);
    for (int k = 0; k < 300; k++)
      step_checked(draw(-12, 12), "random tracking");

    // gear shift after GEAR_CYCLES small cycles, output continuous
    start_loop(64, 1'b0);
    step_checked(9, "before shift");
    for (int k = 0; k < GEAR_CYCLES - 1; k++) begin
      step_checked(-2 + (k % 5), "settling");
      check(gear == 1'b0, $sformatf("acquisition after %0d small cycles", k + 1));
    end
    phase_error = 9'sd3;
    #1;
    check(gear_shift == 1'b1, "gear_shift asserted in the 16th small cycle");
    step(3, code, sum);
    check(gear == 1'b1 && code == model_fine && sum == model_output
          && longint'(dut.level) == model_level,
          $sformatf("shift cycle keeps the acquisition output: y %0d expected %0d", sum, model_output));
    sum_before = sum;
    step(3, code, sum);
    check(sum == sum_before + RHO_TRK_UNITS * 3,
          $sformatf("no jump after the shift: y %0d, previous %0d", sum, sum_before));
    for (int k = 0; k < 50; k++)
      step_checked(draw(-6, 6), "after shift");

    // hold keeps acquisition, release shifts on the next small cycle
    hold_gear = 1'b1;
    start_loop(64, 1'b0);
    for (int k = 0; k < GEAR_CYCLES + 8; k++)
      step_checked(1, "held");
    check(gear == 1'b0, "hold keeps acquisition");
    hold_gear = 1'b0;
    step_checked(-1, "released");
    check(gear == 1'b1, "release shifts at once");

    // a large phase error breaks the count
    start_loop(64, 1'b0);
    for (int k = 0; k < GEAR_CYCLES - 1; k++)
      step_checked(1, "count");
    step_checked(5, "break");
    for (int k = 0; k < GEAR_CYCLES - 1; k++)
      step_checked(-3, "recount");
    check(gear == 1'b0, "no shift after a broken run");
    step_checked(3, "sixteenth");
    check(gear == 1'b1, "shift after GEAR_CYCLES small cycles");

    // clamps and integrator saturation
    start_loop(120, 1'b0);
    for (int k = 0; k < 40; k++)
      step_checked(100, "high clamp");
    check(fine == 7'd127 && dut.level == LEVEL_MAX, $sformatf("clamp at 127, level %0d", dut.level));
    for (int k = 0; k < 40; k++)
      step_checked(-255, "low clamp");
    check(fine == 7'd0 && dut.level == LEVEL_MIN, $sformatf("clamp at 0, level %0d", dut.level));
    step_checked(-256, "most negative phi");
    step_checked(255, "most positive phi");

    // widest exact terms: shift 20 against a cancelling pair
    coefficients = {8'h00, 8'h00, 8'h80, 8'h00, 8'h00, 8'h80,
                    8'h00, 8'h00, 8'h80, 8'hD3, 8'hD3, 8'h94};
    start_loop(64, 1'b0);
    step(-1, code, sum);
    check(code == 64 && sum == 64 * ONE - 1, $sformatf("2^20 - 2^19 - 2^19 at phi -1 gives y %0d", sum));
    step(-256, code, sum);
    check(code == 64 && sum == 64 * ONE - 257, $sformatf("2^20 - 2^19 - 2^19 at phi -256 gives y %0d", sum));

    // a lone 2^20 term must not wrap at either end of phi
    coefficients = {8'h00, 8'h00, 8'h80, 8'h00, 8'h00, 8'h80,
                    8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h94};
    start_loop(64, 1'b0);
    step(-256, code, sum);
    check(code == 0 && sum == 64 * ONE - (longint'(1) << 28), $sformatf("2^20 at phi -256 gives y %0d", sum));
    step(255, code, sum);
    check(code == 127 && sum == 64 * ONE + 255 * (longint'(1) << 20), $sformatf("2^20 at phi 255 gives y %0d", sum));

    // shifts above the limit act as the limit
    coefficients = {8'h00, 8'h00, 8'h80, 8'h00, 8'h00, 8'h80,
                    8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h9F};
    start_loop(64, 1'b0);
    step(-1, code, sum);
    check(sum == 64 * ONE - (longint'(1) << 20), $sformatf("shift 31 acts as 20: y %0d", sum));

    report("filter_test");
    $finish;
  end

endmodule

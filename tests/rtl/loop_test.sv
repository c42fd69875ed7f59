// -----------------------------------------------------------------------------
// loop_test.sv   closed loop around a behavioural DCO
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_test;

  import vintap_pkg::*;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  localparam real HALF_PERIOD = 5.0e-9;
  localparam real GAIN_HZ     = 0.63e6;
  localparam int  LOCK_WITHIN = 40;
  localparam int  LOCK_RUN    = 20;
  localparam int  RUN_CYCLES  = 400;

  logic [7:0] phase = '0;
  logic [4:0] count = '0;

  vintap_logic dut (.*);

  // ---------------------------------------------------------------------------
  // Behavioural DCO, samplers and counter
  // ---------------------------------------------------------------------------

  real theta;
  real free_running;
  int  count_offset;
  bit  random_late;
  int  running_samples;
  real kick;
  real true_error;
  int  word_in_use;

  initial seed = 32'h0BAD_CAFE;

  function automatic real frequency(input logic [6:0] code);
    return free_running + GAIN_HZ * code;
  endfunction

  // The code registered on a falling edge holds for the next half periods,
  // and the DCO stands still while disabled.
  always @(negedge fref)
    if (dco_en)
      theta = theta + frequency(fine) * HALF_PERIOD;

  always @(posedge fref) begin
    if (dco_en)
      theta = theta + frequency(fine) * HALF_PERIOD;

    if (kick != 0.0 && dut.aligning) begin
      theta = theta + kick;
      kick  = 0.0;
    end

    phase <= #(ARRIVAL) sampler_code(theta);
    count <= #(ARRIVAL) edge_count(theta, count_offset, random_late && running_samples >= 2);

    running_samples = dco_en ? running_samples + 1 : 0;

    // against the lock point, the boundary between the +1/16 and -1/16 bins
    true_error = theta + count_offset - ((int'(dut.reference) + 511 + 16 * word_in_use) % 512) / 16.0 - 0.125;
    true_error = true_error - 32.0 * $floor((true_error + 16.0) / 32.0);
  end

  // ---------------------------------------------------------------------------
  // One closed-loop run
  // ---------------------------------------------------------------------------

  // The DCO needs fine code 64 + offset_codes for N times FREF. The phase is
  // kicked in the alignment cycle, so the detector starts kick_ui away.
  task automatic run_loop(input int word, input real offset_codes, input real kick_ui,
                          input real theta_start, input int offset, input bit late,
                          input string name);
    int  phi [RUN_CYCLES];
    real error_ui [RUN_CYCLES];
    real worst_true;
    int  beyond;
    int  beyond_last;
    int  lock_cycle;
    int  shift_cycle;
    int  run;
    int  worst_after;
    int  fine_low;
    int  fine_high;
    int  code;
    real fine_mean;
    bit  carried;
    bit  lock_kept;

    free_running    = word * 100.0e6 - GAIN_HZ * (64.0 + offset_codes);
    theta           = theta_start;
    count_offset    = offset;
    random_late     = late;
    running_samples = 0;
    kick            = kick_ui;
    word_in_use     = word;

    pulse_reset();
    repeat (3) @(posedge fref);

    write_register(ADDR_GAIN, 8'd77);
    write_register(ADDR_WORD, 8'(word));
    write_register(ADDR_TEST, 8'h01);
    write_register(ADDR_CONTROL, 8'h01);
    for (int k = 0; k < 4 * DIVIDE_CYCLES && !dut.aligning; k++) begin
      @(negedge fref);
      #1;
    end
    if (!dut.aligning)
      $fatal(1, "%s: the loop never aligned", name);

    shift_cycle = -1;
    lock_kept   = 1'b1;
    fine_low    = 127;
    fine_high   = 0;
    fine_mean   = 0.0;
    for (int k = 0; k < RUN_CYCLES; k++) begin
      @(posedge fref);
      #1;
      phi[k]      = int'(dut.phi);
      error_ui[k] = true_error;
      carried     = dut.filter.dither_carry;
      @(negedge fref);
      #1;
      if (gear && shift_cycle < 0)
        shift_cycle = k;
      if (shift_cycle >= 0 && !lock)
        lock_kept = 1'b0;
      // The span is judged on the code before the sigma-delta's carry, which
      // adds a code in some cycles by design. The captures are never
      // bubbled here, so every cycle takes the carry.
      if (k >= RUN_CYCLES - 100) begin
        code      = int'(fine) - int'(carried);
        fine_low  = (code < fine_low)  ? code : fine_low;
        fine_high = (code > fine_high) ? code : fine_high;
        fine_mean = fine_mean + fine / 100.0;
      end
    end

    lock_cycle = -1;
    run        = 0;
    for (int k = 0; k < RUN_CYCLES && lock_cycle < 0; k++) begin
      run = (phi[k] >= -3 && phi[k] <= 3) ? run + 1 : 0;
      if (run == LOCK_RUN)
        lock_cycle = k;
    end

    worst_after = 0;
    worst_true  = 0.0;
    beyond      = 0;
    beyond_last = -1;
    // phi[shift_cycle] is the sample that completed the count, so tracking
    // starts with the next one
    if (shift_cycle >= 0)
      for (int k = shift_cycle + 1; k < RUN_CYCLES; k++) begin
        worst_after = (phi[k] > worst_after) ? phi[k] : (-phi[k] > worst_after) ? -phi[k] : worst_after;
        // the sample taken in cycle k - 1 is the one the detector shows in cycle k
        worst_true  = (error_ui[k - 1] > worst_true) ? error_ui[k - 1]
                    : (-error_ui[k - 1] > worst_true) ? -error_ui[k - 1] : worst_true;
        if (phi[k] > 2 || phi[k] < -2) begin
          beyond++;
          beyond_last = k;
        end
      end

    $display("  %s: lock run ends at %0d, shift at %0d, code %0d..%0d before the carry, fine %0.2f on average",
             name, lock_cycle, shift_cycle, fine_low, fine_high, fine_mean);
    $display("    after the shift: |phi_E| up to %0d/16 UI, %0d cycles beyond 2/16 (last %0d), true |error| up to %0.3f UI",
             worst_after, beyond, beyond_last, worst_true);

    check(phi[0] == 1, $sformatf("%s: detector starts at +1/16 (%0d)", name, phi[0]));
    check(lock_cycle >= 0 && lock_cycle < LOCK_WITHIN,
          $sformatf("%s: %0d cycles within 3/16 UI completed by cycle %0d", name, LOCK_RUN, lock_cycle));
    check(shift_cycle >= 0, $sformatf("%s: shifts to tracking", name));
    check(worst_after <= 2, $sformatf("%s: |phi_E| after the shift reaches %0d/16 UI", name, worst_after));
    check(lock_kept && lock, $sformatf("%s: lock held in tracking", name));
    check(fine_low > 0 && fine_high < 127 && fine_high - fine_low <= 2
          && fine_low <= int'(64.0 + offset_codes) + 1 && fine_high >= int'(64.0 + offset_codes),
          $sformatf("%s: fine %0d..%0d around %0.1f", name, fine_low, fine_high, 64.0 + offset_codes));

    write_register(ADDR_CONTROL, 8'h00);
    repeat (2) @(posedge fref);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    run_loop(8,  2.6,  0.4, 0.30, 5,  1'b0, "N=8 800 MHz +2.6 codes, +0.4 UI");
    run_loop(8, -3.3, -0.4, 0.80, 0,  1'b1, "N=8 800 MHz -3.3 codes, -0.4 UI");
    run_loop(8,  0.4,  0.4, 0.52, 19, 1'b1, "N=8 800 MHz +0.4 codes, +0.4 UI");
    run_loop(4,  2.2,  0.4, 0.10, 11, 1'b0, "N=4 400 MHz +2.2 codes, +0.4 UI");
    run_loop(4, -2.8, -0.4, 0.45, 3,  1'b1, "N=4 400 MHz -2.8 codes, -0.4 UI");

    report("loop_test");
    $finish;
  end

endmodule

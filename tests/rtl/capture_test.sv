// -----------------------------------------------------------------------------
// capture_test.sv   variable phase across FREF arrival sweeps
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module capture_test;

  import vintap_pkg::*;

  `include "harness.svh"

  logic                   history_clear = 1'b0;
  logic [7:0]             phase = '0;
  logic [4:0]             count = '0;
  logic [PHASE_WIDTH-1:0] rv;
  logic [7:0]             bubbles;

  vintap_capture dut (
    .fref          (fref),
    .rst_n         (rst_n),
    .history_clear (history_clear),
    .phase         (phase),
    .count         (count),
    .rv            (rv),
    .bubbles       (bubbles)
  );

  initial seed = 32'h2545_F491;

  // ---------------------------------------------------------------------------
  // Expected captures
  // ---------------------------------------------------------------------------

  function automatic logic [PHASE_WIDTH-1:0] expected_rv(input real theta, input int offset);
    return PHASE_WIDTH'(2 * int'($floor(8.0 * theta)) + 16 * offset);
  endfunction

  function automatic int wrapped(input int value);
    value = value % 512;
    if (value >= 256)
      value -= 512;
    else if (value < -256)
      value += 512;
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Sweeps
  // ---------------------------------------------------------------------------

  // One FREF period per step. The phase is driven on the rising edge and
  // captured on the falling edge, then checked. The retime flop resolves
  // cleanly for the first two captures because the capture has no history
  // to choose with until then.
  task automatic sweep(input int ratio_whole, input real ratio_frac, input real theta_start,
                       input int offset, input int cycles, input string name);
    real theta;
    int  errors;
    int  jumps;
    int  step;
    pulse_reset();
    theta  = theta_start;
    errors = 0;
    jumps  = 0;
    for (int k = 0; k < cycles; k++) begin
      if (k > 0)
        @(posedge fref);
      phase = sampler_code(theta);
      count = edge_count(theta, offset, k >= 2);
      @(negedge fref);
      #1;
      if (rv !== expected_rv(theta, offset)) begin
        errors++;
        step = wrapped(int'(rv) - int'(expected_rv(theta, offset)));
        if (step >= 14 || step <= -14)
          jumps++;
        if (errors <= 3)
          $display("  %s cycle %0d theta %0.4f rv %0d expected %0d", name, k, theta, rv,
                   expected_rv(theta, offset));
      end
      theta = theta + ratio_whole + ratio_frac;
    end
    check(errors == 0, $sformatf("%s: %0d wrong captures, %0d whole-cycle jumps", name, errors, jumps));
  endtask

  // ---------------------------------------------------------------------------
  // Bubbled codes
  // ---------------------------------------------------------------------------

  task automatic decode_case(input logic [7:0] code, input int segment, input bit bubbled);
    logic [7:0] bubbles_before;
    pulse_reset();
    phase = 8'b0000_1111;
    count = 5'd10;
    repeat (3) @(negedge fref);
    #1;
    bubbles_before = bubbles;
    @(posedge fref);
    phase = code;
    @(negedge fref);
    #1;
    check(!$isunknown(rv) && rv[3:0] == 4'(2 * segment),
          $sformatf("code %08b decodes to segment %0d (rv %0d)", code, segment, rv));
    @(posedge fref);
    phase = 8'b0000_1111;
    @(negedge fref);
    #1;
    check((bubbles - bubbles_before) == 8'(bubbled),
          $sformatf("code %08b bubble count step %0d", code, bubbles - bubbles_before));
  endtask

  // The counter's clock comes through a buffer, so the retiming edge sits at
  // 1/2 + delay UI of sampler phase. After the first three captures no
  // capture may step by a whole cycle more or less than the DCO moved.
  task automatic sweep_delayed(input int ratio_whole, input real ratio_frac, input real delay,
                               input int cycles, input string name);
    real                    theta;
    int                     jumps;
    int                     step;
    int                     moved;
    logic [PHASE_WIDTH-1:0] last;
    pulse_reset();
    theta = 0.3 / 64;
    jumps = 0;
    last  = '0;
    for (int k = 0; k < cycles; k++) begin
      if (k > 0)
        @(posedge fref);
      phase = sampler_code(theta);
      count = 5'(int'($floor(theta)) + int'(frac(theta) > 0.5 + delay));
      @(negedge fref);
      #1;
      if (k > 3) begin
        moved = int'($floor(8.0 * theta)) - int'($floor(8.0 * (theta - ratio_whole - ratio_frac)));
        step  = wrapped(int'(rv) - int'(last) - 2 * moved);
        if (step >= 8 || step <= -8)
          jumps++;
      end
      last  = rv;
      theta = theta + ratio_whole + ratio_frac;
    end
    check(jumps == 0, $sformatf("%s: %0d whole-cycle jumps", name, jumps));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    // sweeps of two DCO periods in 1/64 steps, both directions
    for (int n = 4; n <= 8; n++) begin
      sweep(n,  1.0 / 64, 0.3 / 64,          3 * n,  130, $sformatf("N=%0d +1/64", n));
      sweep(n, -1.0 / 64, 0.3 / 64 + 0.125,  31,     130, $sformatf("N=%0d -1/64", n));
      sweep(n - 1, 1.0 - 1.0 / 64, 0.3 / 64, 0,      130, $sformatf("N=%0d-1/64 as %0d+63/64", n, n - 1));
    end

    // off-grid frequencies
    for (int n = 4; n <= 8; n++) begin
      sweep(n,  0.3719, 0.02,  n,      200, $sformatf("N=%0d +0.3719", n));
      sweep(n, -0.4432, 0.07,  17,     200, $sformatf("N=%0d -0.4432", n));
      sweep(n,  0.5,    0.09,  5,      200, $sformatf("N=%0d +0.5", n));
      sweep(n,  0.0077, 0.04,  29,     400, $sformatf("N=%0d +0.0077", n));
    end

    // retiming edge moved by the clock buffer's delay
    for (int n = 4; n <= 8; n++) begin
      sweep_delayed(n, 1.0 / 64, 0.20, 140, $sformatf("N=%0d delay 0.20 UI", n));
      sweep_delayed(n, 1.0 / 64, 0.35, 140, $sformatf("N=%0d delay 0.35 UI", n));
      sweep_delayed(n, 1.0 / 64, 0.45, 140, $sformatf("N=%0d delay 0.45 UI", n));
    end

    // clean codes, the three-bit boundary code and bubbles
    decode_case(8'b0000_1111, 3, 1'b0);
    decode_case(8'b1000_0111, 2, 1'b0);
    decode_case(8'b0001_1110, 4, 1'b0);
    decode_case(8'b0000_0111, 2, 1'b0);
    decode_case(8'b0001_0110, 4, 1'b1);
    decode_case(8'b0101_1110, 4, 1'b1);
    decode_case(8'b1111_0010, 7, 1'b1);
    decode_case(8'b0000_0000, 0, 1'b1);
    decode_case(8'b1111_1111, 0, 1'b1);

    report("capture_test");
    $finish;
  end

endmodule

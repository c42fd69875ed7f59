// -----------------------------------------------------------------------------
// capture_test.sv   variable phase across FREF arrival sweeps
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module capture_test;

  import vintap_pkg::*;

  `include "harness.svh"

  logic                   step = 1'b0;
  logic                   late = 1'b0;
  logic                   word_rate = 1'b0;
  logic [3:0]             word = 4'd8;
  logic [7:0]             phase = '0;
  logic [4:0]             count = '0;
  logic [PHASE_WIDTH-1:0] rv;
  logic [PHASE_WIDTH-1:0] predicted;
  logic [2:0]             segment;
  logic [7:0]             edge_mark;
  logic [4:0]             count_held;
  logic [1:0]             take;
  logic [7:0][1:0]        take_of;
  logic [1:0]             slip;
  logic                   trusted;
  logic                   clean;
  logic [5:0]             bubbles;

  vintap_capture dut (.*);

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
  // Band trials
  // ---------------------------------------------------------------------------

  // A slow band trial: the code follows the rising edge, the count comes
  // 7 ns after it, past the falling edge. With late set each capture must
  // hold the sample of the cycle before. Step is held over the first two
  // cycles, as BIAS holds it before the first trial.
  task automatic sweep_late(input int ratio_whole, input real ratio_frac, input int offset,
                            input int cycles, input string name);
    real theta;
    real previous;
    int  errors;
    pulse_reset();
    late     = 1'b1;
    step     = 1'b1;
    theta    = 0.3 / 64;
    previous = theta;
    errors   = 0;
    for (int k = 0; k < cycles; k++) begin
      if (k > 0)
        @(posedge fref);
      step = k < 2;
      #(ARRIVAL) phase = sampler_code(theta);
      #(7.0 - ARRIVAL) count = edge_count(theta, offset, k >= 4);
      if (k >= 1 && rv !== expected_rv(previous, offset)) begin
        errors++;
        if (errors <= 3)
          $display("  %s cycle %0d theta %0.4f rv %0d expected %0d", name, k, previous, rv,
                   expected_rv(previous, offset));
      end
      previous = theta;
      theta    = theta + ratio_whole + ratio_frac;
    end
    late = 1'b0;
    check(errors == 0, $sformatf("%s: %0d wrong captures", name, errors));
  endtask

  // ---------------------------------------------------------------------------
  // Bubbled codes
  // ---------------------------------------------------------------------------

  // A steady open-loop DCO at 8 UI and 3/8 UI a cycle, so the prediction is
  // exact when the code under test arrives.
  task automatic decode_case(input logic [7:0] code, input int segment_expected, input bit bubbled,
                             input bit counted);
    logic [5:0]             bubbles_before;
    logic [PHASE_WIDTH-1:0] expected;
    real                    theta;
    pulse_reset();
    word_rate = 1'b0;
    theta = 0.3 / 64;
    for (int k = 0; k < 6; k++) begin
      if (k > 0)
        @(posedge fref);
      phase = sampler_code(theta);
      count = edge_count(theta, 0, 1'b0);
      theta = theta + 8.375;
    end
    @(negedge fref);
    #1;
    bubbles_before = bubbles;
    expected       = expected_rv(theta, 0);
    @(posedge fref);
    phase = code;
    count = edge_count(theta, 0, 1'b0);
    @(negedge fref);
    #1;
    if (bubbled)
      check(!clean && rv == predicted && predicted == expected,
            $sformatf("code %08b takes the prediction (rv %0d, prediction %0d, phase %0d)", code, rv, predicted, expected));
    else
      check(clean && rv[3:0] == 4'(2 * segment_expected),
            $sformatf("code %08b decodes to segment %0d (rv %0d)", code, segment_expected, rv));
    @(posedge fref);
    phase = 8'b0000_1111;
    @(negedge fref);
    #1;
    check((bubbles - bubbles_before) == 6'(counted),
          $sformatf("code %08b bubble count step %0d", code, bubbles - bubbles_before));
  endtask

  // ---------------------------------------------------------------------------
  // Reference steps and first captures
  // ---------------------------------------------------------------------------

  // In lock the DCO advances exactly N UI a cycle at a fixed sampler code.
  // A one-UI reference step moves the sampled phase by one UI. A reading may
  // then lag by one UI toward the prediction, only inside the retiming
  // window, never by two, and must be right again within 20 cycles.
  task automatic reference_step(input int n, input int code, input int direction, input string name);
    real theta;
    int  error;
    int  worst;
    int  wrong_outside;
    int  wrong_late;
    bit  in_window;
    pulse_reset();
    word_rate     = 1'b1;
    word          = 4'(n);
    theta         = code / 8.0 + 1.0 / 16;
    worst         = 0;
    wrong_outside = 0;
    wrong_late    = 0;
    in_window     = code >= RETIME_CODE - 1 && code <= RETIME_CODE + 1;
    for (int k = 0; k < 48; k++) begin
      if (k > 0)
        @(posedge fref);
      if (k == 16)
        theta = theta + direction;
      phase = sampler_code(theta);
      count = edge_count(theta, 7, k >= 3);
      @(negedge fref);
      #1;
      error = wrapped(int'(rv) - int'(expected_rv(theta, 7)));
      if (k >= 3) begin
        worst = (error > worst) ? error : (-error > worst) ? -error : worst;
        if (error != 0 && !in_window)
          wrong_outside++;
        if (error != 0 && (k >= 36 || error == 16 * direction))
          wrong_late++;
      end
      theta = theta + n;
    end
    check(worst <= 16 && wrong_outside == 0 && wrong_late == 0,
          $sformatf("%s: worst reading error %0d/16 UI, %0d wrong outside the window, %0d wrong late or away from the prediction",
                    name, worst, wrong_outside, wrong_late));
    word_rate = 1'b0;
  endtask

  // The first captures after a start are not trusted, and the counter settles
  // on its clean edge for them. From the fourth capture on the retime flop
  // resolves at random inside its window, and every reading must be right.
  task automatic first_captures(input int n, input int code, input bit loop, input string name);
    real theta;
    int  errors;
    pulse_reset();
    word_rate = loop;
    word      = 4'(n);
    theta     = code / 8.0 + 1.0 / 16 + 0.3 / 64;
    errors    = 0;
    for (int k = 0; k < 40; k++) begin
      if (k > 0)
        @(posedge fref);
      phase = sampler_code(theta);
      count = edge_count(theta, 3, k >= 3);
      @(negedge fref);
      #1;
      if (rv !== expected_rv(theta, 3))
        errors++;
      theta = theta + n + (loop ? 0.0 : 1.0 / 64);
    end
    check(errors == 0, $sformatf("%s: %0d wrong captures", name, errors));
    word_rate = 1'b0;
  endtask

  // In the loop at the retime code, where the retiming edge lies inside
  // the code. The first captures take the side that the fixed rule does
  // not expect, so the first phase is one UI off. When FREF later crosses
  // the edge the capture must slip once, toward the right frame, and read
  // every later phase right.
  task automatic first_side(input int n, input int code, input bit count_high, input string name);
    real theta;
    int  error;
    int  first_error;
    int  slips;
    int  wrong_after;
    bit  slipped;
    pulse_reset();
    word_rate   = 1'b1;
    word        = 4'(n);
    theta       = code / 8.0 + 1.0 / 32;
    slips       = 0;
    wrong_after = 0;
    slipped     = 1'b0;
    first_error = 0;
    for (int k = 0; k < 60; k++) begin
      if (k > 0)
        @(posedge fref);
      phase = sampler_code(theta);
      count = 5'(int'($floor(theta)) + 3 + ((k < 3) ? int'(count_high) : int'(coin())));
      @(negedge fref);
      #1;
      error = wrapped(int'(rv) - int'(expected_rv(theta, 3)));
      if (k == 0)
        first_error = error;
      if (slip != SLIP_NONE) begin
        slips++;
        slipped = 1'b1;
      end else if (slipped && error != 0)
        wrong_after++;
      else if (!slipped && error != first_error)
        wrong_after++;
      theta = theta + n;
    end
    check(first_error == (count_high ? 16 : -16) && slips == 1 && wrong_after == 0,
          $sformatf("%s: first phase %0d/16 UI off, %0d slips, %0d phases off their frame", name,
                    first_error, slips, wrong_after));
    word_rate = 1'b0;
  endtask

  task automatic step_distrust();
    bit pattern [6];
    pulse_reset();
    phase = 8'b0000_1111;
    repeat (6) @(negedge fref);
    @(posedge fref);
    step = 1'b1;
    @(posedge fref);
    step = 1'b0;
    for (int k = 0; k < 6; k++) begin
      @(negedge fref);
      #1;
      pattern[k] = trusted;
    end
    check(!pattern[0] && !pattern[1] && pattern[2] && pattern[3] && pattern[4],
          $sformatf("step distrusts exactly two captures (%b%b%b%b%b)", pattern[0], pattern[1], pattern[2],
                    pattern[3], pattern[4]));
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

    // band trials from the slowest band at ss_hot to above 400 MHz
    sweep_late(1, 0.3841, 11, 120, "late read at 1.38 UI a cycle");
    sweep_late(2, 0.5683, 0,  120, "late read at 2.57 UI a cycle");
    sweep_late(4, 0.0077, 29, 200, "late read at 4.01 UI a cycle");

    // retiming edge moved off code 4 by the residual skew of the replica
    // clock path, up to one code either way
    for (int n = 4; n <= 8; n++) begin
      sweep_delayed(n, 1.0 / 64, -0.12, 140, $sformatf("N=%0d edge -0.12 UI", n));
      sweep_delayed(n, 1.0 / 64,  0.06, 140, $sformatf("N=%0d edge +0.06 UI", n));
      sweep_delayed(n, 1.0 / 64,  0.12, 140, $sformatf("N=%0d edge +0.12 UI", n));
    end

    // one-UI reference steps in the loop, from every lock code
    for (int n = 4; n <= 8; n += 2)
      for (int code = 0; code < 8; code++) begin
        reference_step(n, code, +1, $sformatf("N=%0d code %0d step +1 UI", n, code));
        reference_step(n, code, -1, $sformatf("N=%0d code %0d step -1 UI", n, code));
      end

    // first captures after a start, at every code, open loop and in the loop
    for (int n = 4; n <= 8; n++)
      for (int code = 0; code < 8; code++) begin
        first_captures(n, code, 1'b0, $sformatf("N=%0d first capture at code %0d", n, code));
        first_captures(n, code, 1'b1, $sformatf("N=%0d first capture at code %0d in the loop", n, code));
      end

    // first capture on the wrong side of a retiming edge inside its code
    for (int n = 4; n <= 8; n += 2) begin
      first_side(n, RETIME_CODE, 1'b0, $sformatf("N=%0d code %0d first count low", n, RETIME_CODE));
      first_side(n, RETIME_CODE - 1, 1'b1, $sformatf("N=%0d code %0d first count high", n, RETIME_CODE - 1));
    end

    // a step input distrusts the next two captures
    step_distrust();

    // clean codes, the three-bit boundary code, bubbles and flat codes
    decode_case(8'b0000_1111, 3, 1'b0, 1'b0);
    decode_case(8'b1000_0111, 2, 1'b0, 1'b0);
    decode_case(8'b0001_1110, 4, 1'b0, 1'b0);
    decode_case(8'b0000_0111, 2, 1'b0, 1'b0);
    decode_case(8'b0001_0110, 4, 1'b1, 1'b1);
    decode_case(8'b0101_1110, 4, 1'b1, 1'b1);
    decode_case(8'b1111_0010, 7, 1'b1, 1'b1);
    decode_case(8'b0000_0000, 0, 1'b1, 1'b0);
    decode_case(8'b1111_1111, 0, 1'b1, 1'b0);

    report("capture_test");
    $finish;
  end

endmodule

// -----------------------------------------------------------------------------
// sequencer_test.sv   calibration, lock, loss of lock and failure
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_test;

  import vintap_pkg::*;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  localparam real HALF_PERIOD = 5.0e-9;

  logic [7:0] phase = '0;
  logic [4:0] count = '0;

  vintap_logic dut (.*);

  // ---------------------------------------------------------------------------
  // Behavioural DCO
  // ---------------------------------------------------------------------------

  // Frequency falls by band_step with each band and rises by gain_hz with
  // each fine code. While steer is set the testbench drives the captures
  // itself and the DCO model stands aside.
  real theta        = 0.0;
  real top_hz       = 1200.0e6;
  real band_step_hz = 13.0e6;
  real gain_hz      = 0.63e6;
  real kick         = 0.0;
  bit  steer        = 1'b0;

  function automatic real frequency(input logic [5:0] band_code, input logic [6:0] fine_code);
    return top_hz - band_step_hz * band_code + gain_hz * (real'(fine_code) - 64.0);
  endfunction

  always @(negedge fref)
    if (dco_en)
      theta = theta + frequency(band, fine) * HALF_PERIOD;

  always @(posedge fref) begin
    if (dco_en)
      theta = theta + frequency(band, fine) * HALF_PERIOD + kick;
    kick = 0.0;
    if (!steer) begin
      phase <= #(ARRIVAL) dco_en ? sampler_code(theta) : 8'd0;
      count <= #(ARRIVAL) edge_count(theta, 0, 1'b0);
    end
  end

  // ---------------------------------------------------------------------------
  // Steered captures
  // ---------------------------------------------------------------------------

  // The capture's phase word is set so that the detector reads phi. Sampler
  // edges outside the retiming window take the fixed count rule. An error of
  // 1/16 UI may move to -1, 3 or -3 instead, four codes in a row, so that it
  // stays inside the lock window whatever code the reference holds.
  function automatic bit outside_window(input logic [PHASE_WIDTH-1:0] phase_word);
    return phase_word[3:1] < RETIME_CODE - 1 || phase_word[3:1] > RETIME_CODE + 1;
  endfunction

  task automatic steer_phi(input int wanted);
    logic [PHASE_WIDTH-1:0] reference_next;
    logic [PHASE_WIDTH-1:0] phase_word;
    int                     phi;
    int                     edge_index;
    @(posedge fref);
    reference_next = dut.reference + PHASE_WIDTH'(16 * dut.word);
    phi = wanted;
    if (wanted == 1 || wanted == -1) begin
      for (int j = 0; j < 3 && !outside_window(reference_next - PHASE_WIDTH'(phi)); j++)
        phi = (j == 0) ? -wanted : (j == 1) ? 3 * wanted : -3 * wanted;
    end else begin
      for (int offset = 2; offset <= 6 && !outside_window(reference_next - PHASE_WIDTH'(phi)); offset += 2)
        phi = (wanted >= 0) ? wanted + offset : wanted - offset;
    end
    phase_word = reference_next - PHASE_WIDTH'(phi);
    edge_index = phase_word[3:1];
    count = phase_word[8:4] + 5'(edge_index >= RETIME_CODE);
    phase = '0;
    for (int j = 0; j < 4; j++)
      phase[(edge_index - j + 8) % 8] = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Bias filter bypass
  // ---------------------------------------------------------------------------

  // cycles seen in each state, and those with bias_bypass high, counted
  // after the falling edge that registers both
  int bypass_cycles [16];
  int bypass_high   [16];

  task automatic bypass_clear();
    for (int s = 0; s < 16; s++) begin
      bypass_cycles[s] = 0;
      bypass_high[s]   = 0;
    end
  endtask

  always @(negedge fref) begin
    #1;
    bypass_cycles[dut.state]++;
    bypass_high[dut.state] += bias_bypass;
  end

  // bypass high in every cycle seen in the state
  function automatic bit bypassed_in(input state_t state);
    return bypass_cycles[state] > 0 && bypass_high[state] == bypass_cycles[state];
  endfunction

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic string state_name(input logic [3:0] value);
    case (value)
      STATE_IDLE:    return "IDLE";
      STATE_BIAS:    return "BIAS";
      STATE_BAND:    return "BAND";
      STATE_GAIN:    return "GAIN";
      STATE_ACQUIRE: return "ACQUIRE";
      STATE_TRACK:   return "TRACK";
      STATE_DIVIDE:  return "DIVIDE";
      STATE_FAIL:    return "FAIL";
      default:       return $sformatf("%0d", value);
    endcase
  endfunction

  // cycles until the state is reached, or -1 after limit cycles
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (dut.state != wanted && cycles < limit) begin
      @(negedge fref);
      #1;
      cycles++;
    end
    if (dut.state != wanted)
      cycles = -1;
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(negedge fref);
      #1;
      cycles++;
    end
    if (!lock)
      cycles = -1;
  endtask

  task automatic dco_table(input real top, input real step_hz, input real gain);
    top_hz       = top;
    band_step_hz = step_hz;
    gain_hz      = gain;
  endtask

  task automatic cold_start(input int word);
    steer = 1'b0;
    pulse_reset();
    repeat (3) @(posedge fref);
    write_register(ADDR_WORD, 8'(word));
    write_register(ADDR_CONTROL, 8'h01);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int cycles;
  int bias_cycles;
  int expected_gain;

  // Cold start at N = 8. Bands 30 and 31 run at 810 and 797 MHz, so the
  // search ends on 30 and the sixth trial, band 31, is the nearer one.
  task automatic case_cold_start();
    int gain_found;
    dco_table(1200.0e6, 13.0e6, 0.63e6);
    cold_start(8);
    bypass_clear();
    wait_state(STATE_BIAS, 10, cycles);
    check(cycles >= 0 && dco_en && band == 6'(BAND_START) && fine == 7'(FINE_START),
          "BIAS runs the DCO at band 32 and fine 64");
    wait_state(STATE_BAND, BIAS_CYCLES + 5, bias_cycles);
    check(bias_cycles == BIAS_CYCLES, $sformatf("BIAS lasts %0d cycles", bias_cycles));
    wait_state(STATE_GAIN, 150, cycles);
    check(cycles > 0 && band == 6'd31, $sformatf("band search keeps the nearer band 31 (band %0d)", band));
    wait_state(STATE_DIVIDE, 100, cycles);
    check(cycles > 0, "gain measurement ends in DIVIDE");

    // gain_count = K / FREF * 8 * 24 * 64, within the 1/8 UI of each end
    expected_gain = int'(0.63e6 / 100.0e6 * 8 * GAIN_CYCLES * (GAIN_FINE_HIGH - GAIN_FINE_LOW));
    gain_found    = dut.gain_count;
    check(gain_found >= expected_gain - 2 && gain_found <= expected_gain + 2,
          $sformatf("gain_count %0d against %0d", gain_found, expected_gain));

    wait_state(STATE_ACQUIRE, 3 * DIVIDE_CYCLES, cycles);
    check(cycles > 0, $sformatf("division ends in ACQUIRE (%s)", state_name(dut.state)));

    // coefficients: 553860 / 16 = 34616, (34616 + 38) / 77 = 450 when the
    // gain reads 77; every gain against the same rounding
    check(dut.filter.alpha_acq == (ALPHA_ACQ_NUM / 16 + gain_found / 2) / gain_found
          && dut.filter.rho_acq == (RHO_ACQ_NUM + gain_found / 2) / gain_found
          && dut.filter.alpha_trk == (ALPHA_TRK_NUM / 16 + gain_found / 2) / gain_found
          && dut.filter.rho_trk == (RHO_TRK_NUM + gain_found / 2) / gain_found,
          $sformatf("coefficients divided by gain_count %0d", gain_found));
    if (gain_found == 77 && ALPHA_ACQ_NUM == 553860)
      check(dut.filter.alpha_acq == 450, "alpha_acq 450 at gain_count 77");

    // 800 MHz needs fine 64 + 3 / 0.63 = 68.8 in band 31
    check(fine >= 67 && fine <= 71, $sformatf("ACQUIRE starts from the predicted code (%0d)", fine));
    wait_lock(80, cycles);
    check(cycles > LOCK_CYCLES, $sformatf("lock after %0d cycles in ACQUIRE", cycles));
    wait_state(STATE_TRACK, 100, cycles);
    check(cycles >= 0 && gear && lock, "gear shifts to TRACK with lock");

    repeat (20) @(negedge fref);
    #1;
    check(bypassed_in(STATE_BIAS) && bypassed_in(STATE_BAND) && bypassed_in(STATE_GAIN)
          && bypassed_in(STATE_DIVIDE),
          $sformatf("bias_bypass high through BIAS, BAND, GAIN and DIVIDE (%0d/%0d, %0d/%0d, %0d/%0d, %0d/%0d cycles)",
                    bypass_high[STATE_BIAS], bypass_cycles[STATE_BIAS], bypass_high[STATE_BAND],
                    bypass_cycles[STATE_BAND], bypass_high[STATE_GAIN], bypass_cycles[STATE_GAIN],
                    bypass_high[STATE_DIVIDE], bypass_cycles[STATE_DIVIDE]));
    check(bypass_cycles[STATE_TRACK] >= 20 && bypass_high[STATE_TRACK] == 0
          && bypass_cycles[STATE_ACQUIRE] > 0 && bypass_high[STATE_ACQUIRE] == 0,
          $sformatf("bias_bypass low in ACQUIRE and TRACK (%0d of %0d and %0d of %0d cycles high)",
                    bypass_high[STATE_ACQUIRE], bypass_cycles[STATE_ACQUIRE],
                    bypass_high[STATE_TRACK], bypass_cycles[STATE_TRACK]));
  endtask

  // Bands 30 and 31 at 805 and 792 MHz: the seventh trial, band 30, is nearer.
  task automatic case_seventh_trial_nearer();
    dco_table(1195.0e6, 13.0e6, 0.63e6);
    cold_start(8);
    wait_state(STATE_GAIN, 300, cycles);
    check(cycles > 0 && band == 6'd30, $sformatf("band search keeps the nearer band 30 (band %0d)", band));
    wait_state(STATE_TRACK, 400, cycles);
    check(cycles > 0 && lock, "locks in band 30");
  endtask

  // The one-UI reference step of DR-3 in TRACK keeps lock.
  task automatic case_one_ui_step();
    bit kept;
    kick = 1.0;
    kept = 1'b1;
    repeat (60) begin
      @(negedge fref);
      #1;
      kept &= lock && dut.state == STATE_TRACK;
    end
    check(kept, "a one-UI reference step in TRACK keeps lock");
  endtask

  // Loss of lock by steered phase errors from TRACK, then recalibration
  task automatic case_wide_errors();
    steer = 1'b1;
    repeat (UNLOCK_CYCLES - 1) steer_phi(11);
    repeat (4) steer_phi(1);
    @(negedge fref);
    #1;
    check(dut.state == STATE_TRACK && lock, "15 cycles beyond 1/2 UI keep lock");
    repeat (UNLOCK_CYCLES) steer_phi(-11);
    repeat (2) steer_phi(-11);
    @(negedge fref);
    #1;
    check(dut.state == STATE_BAND && !lock && band == 6'(BAND_START),
          $sformatf("16 cycles beyond 1/2 UI restart at BAND (%s)", state_name(dut.state)));
    steer = 1'b0;
    wait_state(STATE_TRACK, 400, cycles);
    check(cycles > 0 && lock, "recalibrates and locks again");
  endtask

  task automatic case_far_error();
    steer = 1'b1;
    steer_phi(1);
    steer_phi(35);
    repeat (2) steer_phi(1);
    @(negedge fref);
    #1;
    check(dut.state == STATE_BAND, $sformatf("one cycle beyond 2 UI restarts at BAND (%s)", state_name(dut.state)));
    steer = 1'b0;
    wait_state(STATE_TRACK, 400, cycles);
    check(cycles > 0, "recalibrates after the far error");
  endtask

  // Lock needs LOCK_CYCLES samples within the window. A phase error within
  // 1/2 UI that keeps the code climbing ends at the rail, which restarts
  // without lock.
  task automatic case_lock_and_rail();
    int climbed;
    cold_start(8);
    wait_state(STATE_ACQUIRE, 400, cycles);
    repeat (3) @(negedge fref);
    steer = 1'b1;
    steer_phi(5);
    repeat (LOCK_CYCLES - 1) steer_phi(1);
    @(negedge fref);
    #1;
    check(!lock, "no lock after 31 cycles in the window");
    steer_phi(-1);
    steer_phi(1);
    @(negedge fref);
    #1;
    check(lock, "lock after 32 cycles in the window");

    climbed = 0;
    while (dut.state == STATE_ACQUIRE || dut.state == STATE_TRACK) begin
      steer_phi(7);
      climbed++;
      if (climbed > 200)
        break;
    end
    check(dut.state == STATE_BAND && fine == 7'(FINE_START),
          $sformatf("fine at the rail restarts at BAND after %0d cycles (%s)", climbed, state_name(dut.state)));
    steer = 1'b0;
  endtask

  // Three restarts that never reach TRACK end in FAIL.
  task automatic case_restarts_fail();
    int rounds;
    int climbed;
    cold_start(8);
    for (rounds = 0; rounds < 5 && dut.state != STATE_FAIL; rounds++) begin
      steer = 1'b0;
      wait_state(STATE_ACQUIRE, 400, cycles);
      repeat (3) @(negedge fref);
      steer = 1'b1;
      climbed = 0;
      while ((dut.state == STATE_ACQUIRE || dut.state == STATE_TRACK) && climbed < 300) begin
        steer_phi(7);
        climbed++;
      end
      @(negedge fref);
      #1;
    end
    steer = 1'b0;
    check(dut.state == STATE_FAIL && cal_fail && !lock && !dco_en && rounds == RESTART_LIMIT + 1,
          $sformatf("FAIL after %0d losses without TRACK (%s)", rounds, state_name(dut.state)));
  endtask

  task automatic case_gain_out_of_bounds();
    dco_table(1200.0e6, 13.0e6, 0.1e6);
    cold_start(8);
    wait_state(STATE_FAIL, 400, cycles);
    check(cycles > 0 && cal_fail && !dco_en, "a gain below GAIN_COUNT_MIN ends in FAIL");
  endtask

  task automatic case_target_outside();
    dco_table(700.0e6, 5.0e6, 0.63e6);
    cold_start(8);
    wait_state(STATE_FAIL, 500, cycles);
    check(cycles > 0 && cal_fail, "a target above every band ends in FAIL");
    write_register(ADDR_CONTROL, 8'h03);
    repeat (2) @(negedge fref);
    #1;
    check(dut.state == STATE_IDLE && !cal_fail, "restart leaves FAIL");
  endtask

  task automatic case_words();
    dco_table(1200.0e6, 13.0e6, 0.63e6);
    cold_start(8);
    wait_state(STATE_TRACK, 500, cycles);
    write_register(ADDR_WORD, 8'd3);
    write_register(ADDR_WORD, 8'd9);
    write_register(ADDR_WORD, 8'd15);
    repeat (3) @(negedge fref);
    #1;
    check(dut.state == STATE_TRACK && dut.word == 4'd8 && reg_rdata !== 8'hxx,
          "refused words 3, 9 and 15 leave the loop alone");
    check(!bias_bypass, "bias filter closed in TRACK before the new word");
    write_register(ADDR_WORD, 8'd6);
    repeat (2) @(negedge fref);
    #1;
    check(dut.state == STATE_BAND && band == 6'(BAND_START), "a new word restarts at BAND");
    check(bias_bypass, "bias_bypass high again at BAND after the new word");
    wait_state(STATE_TRACK, 500, cycles);
    check(cycles > 0 && dut.word == 4'd6, "relocks at N = 6");
  endtask

  // Preset mode: band, fine and gain from the registers, few writes
  task automatic case_preset();
    int writes_done;
    steer = 1'b0;
    pulse_reset();
    repeat (3) @(posedge fref);
    write_register(ADDR_GAIN, 8'd77);
    write_register(ADDR_WORD, 8'd8);
    write_register(ADDR_BAND, 8'd31);
    write_register(ADDR_FINE, 8'd69);
    write_register(ADDR_TEST, 8'h09);
    repeat (2) @(negedge fref);
    #1;
    check(dco_en && band == 6'd31 && fine == 7'd69, "preset DCO runs before enable");
    repeat (DIVIDE_CYCLES + 2) @(posedge fref);
    write_register(ADDR_CONTROL, 8'h01);
    cycles = 0;
    while (!dut.aligning && cycles < 10) begin
      @(negedge fref);
      #1;
      cycles++;
    end
    check(dut.aligning && cycles <= 3, $sformatf("preset aligns %0d cycles after enable", cycles));
    wait_state(STATE_TRACK, 200, cycles);
    check(cycles > 0, "preset run shifts to TRACK");
    write_register(ADDR_CONTROL, 8'h00);
  endtask

  // A preset start whose coefficients are divided while idle enters ACQUIRE
  // on the edge that starts the DCO, and the bypass holds for BYPASS_CYCLES.
  task automatic case_preset_bypass();
    int high_cycles;
    bit reopened;
    bit state_held;
    steer = 1'b0;
    pulse_reset();
    repeat (3) @(posedge fref);
    check(bias_bypass && !dco_en, "bias_bypass high from reset");
    write_register(ADDR_GAIN, 8'd77);
    write_register(ADDR_WORD, 8'd8);
    write_register(ADDR_BAND, 8'd31);
    write_register(ADDR_FINE, 8'd69);
    write_register(ADDR_TEST, 8'h01);
    repeat (DIVIDE_CYCLES + 4) @(posedge fref);
    check(!dco_en && bias_bypass, "preset waits idle with the DCO off and the filter bypassed");
    write_register(ADDR_CONTROL, 8'h01);
    cycles = 0;
    while (!dco_en && cycles < 10) begin
      @(negedge fref);
      #1;
      cycles++;
    end
    check(dco_en && dut.state == STATE_ACQUIRE, $sformatf("DCO starts on the edge that enters ACQUIRE (%s)",
                                                          state_name(dut.state)));

    // high from the DCO start for exactly BYPASS_CYCLES, then low
    high_cycles = 0;
    reopened    = 1'b0;
    state_held  = 1'b1;
    for (int k = 0; k < BYPASS_CYCLES + 20; k++) begin
      if (bias_bypass && high_cycles == k)
        high_cycles++;
      else if (bias_bypass)
        reopened = 1'b1;
      state_held &= dut.state == STATE_ACQUIRE || dut.state == STATE_TRACK;
      @(negedge fref);
      #1;
    end
    check(high_cycles == BYPASS_CYCLES, $sformatf("bias_bypass high for %0d cycles after the DCO start", high_cycles));
    check(state_held && !reopened, "bias_bypass stays low in the loop after them");
    write_register(ADDR_CONTROL, 8'h00);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    seed = 32'h7A11_C0DE;
    release_reset();
    repeat (3) @(posedge fref);
    check(dut.state == STATE_IDLE && !dco_en && !lock && !cal_fail, "idle after reset with the DCO off");

    case_cold_start();
    case_one_ui_step();
    case_wide_errors();
    case_far_error();
    case_seventh_trial_nearer();
    dco_table(1200.0e6, 13.0e6, 0.63e6);
    case_lock_and_rail();
    case_restarts_fail();
    case_gain_out_of_bounds();
    case_target_outside();
    case_words();
    case_preset();
    case_preset_bypass();

    report("sequencer_test");
    $finish;
  end

endmodule

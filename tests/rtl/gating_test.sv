// -----------------------------------------------------------------------------
// gating_test.sv   clock-gated logic against an ungated reference
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The reference is the same RTL with every clock gate forced open, so its
// registers see every FREF edge as they did before gating. A define
// GATING_REFERENCE names another module to take its place, for example an
// earlier revision of the logic with its modules renamed, and then no gate
// is forced. Both run on the same inputs, closed around one behavioural DCO,
// and every output and the read data are compared in every cycle.
module gating_test;

  import vintap_pkg::*;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  // A plusarg +cycles=N sets a longer run.
  localparam real HALF_PERIOD  = 5.0e-9;
  localparam int  CYCLES       = 16000;
  localparam int  EPISODE_MIN  = 300;
  localparam int  EPISODE_SPAN = 1500;

  // least coverage of a run: shares of its cycles locked in TRACK and with
  // the words' clock stopped, and cycles per division and per gear shift
  localparam real LOCKED_SHARE     = 0.3;
  localparam real QUIET_SHARE      = 0.3;
  localparam int  DIVISION_CYCLES  = 2000;
  localparam int  SHIFT_CYCLES     = 4000;

  logic [7:0] phase = '0;
  logic [4:0] count = '0;

  vintap_logic dut (.*);

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------

  logic [7:0] reference_rdata;
  logic [5:0] reference_band;
  logic [6:0] reference_fine;
  logic       reference_dco_en;
  logic       reference_bias_bypass;
  logic       reference_lock;
  logic       reference_cal_fail;
  logic [7:0] reference_phase_error;
  logic       reference_gear;

`ifdef GATING_REFERENCE
  `GATING_REFERENCE reference (
`else
  vintap_logic reference (
`endif
    .fref        (fref),
    .rst_n       (rst_n),
    .phase       (phase),
    .count       (count),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reference_rdata),
    .band        (reference_band),
    .fine        (reference_fine),
    .dco_en      (reference_dco_en),
    .bias_bypass (reference_bias_bypass),
    .lock        (reference_lock),
    .cal_fail    (reference_cal_fail),
    .phase_error (reference_phase_error),
    .gear        (reference_gear)
  );

// The latch is forced rather than the enable, because Icarus may merge an
// enable port with the net that drives it.
`ifndef GATING_REFERENCE
  initial begin
    force reference.regs.settings_gate.enable_latched                 = 1'b1;
    force reference.results_gate.enable_latched                       = 1'b1;
    force reference.predictor.gate.enable_latched                     = 1'b1;
    force reference.filter.words_gate.enable_latched                  = 1'b1;
    force reference.filter.coefficient[0].divider.gate.enable_latched = 1'b1;
    force reference.filter.coefficient[1].divider.gate.enable_latched = 1'b1;
    force reference.filter.coefficient[2].divider.gate.enable_latched = 1'b1;
    force reference.filter.coefficient[3].divider.gate.enable_latched = 1'b1;
  end
`endif

  // ---------------------------------------------------------------------------
  // Behavioural DCO
  // ---------------------------------------------------------------------------

  // Frequency falls by band_step_hz with each band and rises by gain_hz with
  // each fine code. A frozen DCO stands still while enabled, and a noisy
  // cycle takes a random sampler code.
  real theta        = 0.0;
  real top_hz       = 1200.0e6;
  real band_step_hz = 13.0e6;
  real gain_hz      = 0.63e6;
  int  count_offset = 0;
  bit  random_late  = 1'b0;
  int  frozen       = 0;
  int  noisy        = 0;

  initial seed = 32'h6A7E_D0C5;

  function automatic real frequency(input logic [5:0] band_code, input logic [6:0] fine_code);
    return top_hz - band_step_hz * band_code + gain_hz * (real'(fine_code) - 64.0);
  endfunction

  always @(negedge fref)
    if (dco_en && frozen == 0)
      theta = theta + frequency(band, fine) * HALF_PERIOD;

  always @(posedge fref) begin
    if (dco_en && frozen == 0)
      theta = theta + frequency(band, fine) * HALF_PERIOD;
    if (noisy > 0)
      phase <= #(ARRIVAL) 8'(random_word());
    else
      phase <= #(ARRIVAL) dco_en ? sampler_code(theta) : 8'd0;
    count <= #(ARRIVAL) edge_count(theta, count_offset, random_late);
  end

  // ---------------------------------------------------------------------------
  // Draws
  // ---------------------------------------------------------------------------

  function automatic int below(input int limit);
    return int'(random_word() % limit);
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * real'(random_word() % 1000001) / 1.0e6;
  endfunction

  function automatic bit one_in(input int chances);
    return chances > 0 && below(chances) == 0;
  endfunction

  // ---------------------------------------------------------------------------
  // Register bus
  // ---------------------------------------------------------------------------

  // Writes wait in a queue and take one cycle each. A cycle without a write
  // reads a random address, so every register is compared in turn.
  logic [10:0] writes [$];

  task automatic queue_write(input logic [2:0] address, input logic [7:0] data);
    writes.push_back({address, data});
  endtask

  always @(posedge fref) begin
    if (writes.size() != 0) begin
      {reg_addr, reg_wdata} = writes.pop_front();
      reg_we = 1'b1;
    end else begin
      reg_addr  = 3'(below(8));
      reg_wdata = 8'(random_word());
      reg_we    = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Comparison and coverage
  // ---------------------------------------------------------------------------

  int cycles       = CYCLES;
  int cycle        = 0;
  int mismatches   = 0;
  int locked       = 0;
  int quiet        = 0;
  int divisions    = 0;
  int shifts       = 0;
  bit dividing_was = 1'b0;

  function automatic bit outputs_agree();
    return reg_rdata === reference_rdata && band === reference_band && fine === reference_fine
        && dco_en === reference_dco_en && bias_bypass === reference_bias_bypass
        && lock === reference_lock && cal_fail === reference_cal_fail
        && phase_error === reference_phase_error && gear === reference_gear;
  endfunction

  always @(negedge fref) begin
    #1;
    if (!outputs_agree()) begin
      mismatches++;
      check(1'b0, $sformatf("cycle %0d: band %0d/%0d fine %0d/%0d lock %b/%b phase_error %0d/%0d gear %b/%b rdata %h/%h",
                            cycle, band, reference_band, fine, reference_fine, lock, reference_lock,
                            phase_error, reference_phase_error, gear, reference_gear,
                            reg_rdata, reference_rdata));
    end
    locked    += lock && gear;
    quiet     += !dut.filter.words_gate.enable;
    divisions += dut.filter.dividing && !dividing_was;
    shifts    += dut.filter.shift;
    dividing_was = dut.filter.dividing;
    cycle++;
  end

  // ---------------------------------------------------------------------------
  // Episodes
  // ---------------------------------------------------------------------------

  // Gain count of the DCO model: 8 GAIN_CYCLES times the frequency step from
  // fine 32 to fine 96, in 1/8 UI
  function automatic int model_gain_count();
    return int'(8.0 * GAIN_CYCLES * (GAIN_FINE_HIGH - GAIN_FINE_LOW) * gain_hz / 100.0e6);
  endfunction

  task automatic preset_start(input int word, input bit track);
    real target;
    int  band_code;
    int  fine_code;
    target    = word * 100.0e6;
    band_code = int'((top_hz - target) / band_step_hz);
    band_code = (band_code < 0) ? 0 : (band_code > 63) ? 63 : band_code;
    fine_code = 64 + int'((target - frequency(6'(band_code), 7'd64)) / gain_hz);
    fine_code = (fine_code < 0) ? 0 : (fine_code > 127) ? 127 : fine_code;
    queue_write(ADDR_BAND, 8'(band_code));
    queue_write(ADDR_FINE, 8'(fine_code));
    queue_write(ADDR_GAIN, 8'(model_gain_count() + below(5) - 2));
    queue_write(ADDR_TEST, {4'd0, coin(), 1'b0, track, 1'b1});
  endtask

  // one event of a running loop
  task automatic disturb();
    case (below(12))
      0:  theta = theta + real'(below(9) - 4) / 2.0;
      1:  top_hz = top_hz + uniform(-20.0e6, 20.0e6);
      2:  frozen = 1 + below(40);
      3:  noisy = 1 + below(5);
      4:  queue_write(ADDR_WORD, 8'(below(12)));
      5:  queue_write(ADDR_GAIN, 8'(one_in(2) ? model_gain_count() + below(9) - 4 : below(256)));
      6:  queue_write(ADDR_TEST, 8'(below(16)));
      7:  queue_write(ADDR_CONTROL, 8'(below(4)));
      8:  queue_write(ADDR_BAND, 8'(below(64)));
      9:  queue_write(ADDR_FINE, 8'(below(128)));
      10: queue_write(ADDR_TEST, {4'd0, 1'b1, coin(), 1'b1, 1'b1});
      default: count_offset = below(32);
    endcase
  endtask

  task automatic episode();
    int word;
    int length;
    int rate;

    word         = 4 + below(5);
    top_hz       = uniform(1100.0e6, 1300.0e6);
    band_step_hz = uniform(10.0e6, 16.0e6);
    gain_hz      = uniform(0.45e6, 0.85e6);
    count_offset = below(32);
    random_late  = coin();
    theta        = theta + uniform(0.0, 1.0);
    rate         = one_in(3) ? 0 : one_in(2) ? 2000 : one_in(2) ? 300 : 30;
    length       = EPISODE_MIN + below(EPISODE_SPAN);

    if (one_in(8))
      pulse_reset();
    queue_write(ADDR_CONTROL, 8'h00);
    queue_write(ADDR_WORD, 8'(word));
    case (below(3))
      0:       queue_write(ADDR_TEST, 8'h00);
      1:       preset_start(word, 1'b1);
      default: preset_start(word, 1'b0);
    endcase
    queue_write(ADDR_CONTROL, 8'h01);

    for (int k = 0; k < length && cycle < cycles; k++) begin
      @(posedge fref);
      if (frozen > 0)
        frozen--;
      if (noisy > 0)
        noisy--;
      if (one_in(rate))
        disturb();
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    int episodes;

    void'($value$plusargs("cycles=%d", cycles));
    failure_limit = 20;
    release_reset();
    episodes = 0;
    while (cycle < cycles) begin
      episode();
      episodes++;
    end

    $display("  %0d cycles in %0d episodes: %0d locked in TRACK, %0d with the words' clock stopped, %0d divisions, %0d gear shifts",
             cycle, episodes, locked, quiet, divisions, shifts);
    check(mismatches == 0, $sformatf("outputs agree in every cycle (%0d cycles differ)", mismatches));
    check(locked >= LOCKED_SHARE * cycle, $sformatf("%0d cycles locked in TRACK", locked));
    check(quiet >= QUIET_SHARE * cycle, $sformatf("%0d cycles with the words' clock stopped", quiet));
    check(divisions >= cycle / DIVISION_CYCLES, $sformatf("%0d divisions", divisions));
    check(shifts >= cycle / SHIFT_CYCLES, $sformatf("%0d gear shifts", shifts));

    report("gating_test");
    $finish;
  end

endmodule

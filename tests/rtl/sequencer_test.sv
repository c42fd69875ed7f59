// -----------------------------------------------------------------------------
// sequencer_test.sv   start-up states, restarts and DCO enable
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_test;

  import vintap_pkg::*;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  logic [7:0] phase = 8'b0000_1111;
  logic [4:0] count = '0;

  vintap_logic dut (.*);

  // The capture sees a DCO at exactly N times FREF, so phi_E stays at +1/16.
  always @(posedge fref)
    if (dco_en)
      count = count + 5'(dut.word);

  // cal_fail has no cause yet
  always @(negedge fref)
    if (rst_n && cal_fail !== 1'b0)
      check(1'b0, $sformatf("cal_fail is %b at %0t", cal_fail, $time));

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  // state after the next falling edge
  task automatic next_state(output state_t value);
    @(negedge fref);
    #1;
    value = state_t'(dut.state);
  endtask

  function automatic string state_name(input logic [3:0] value);
    case (value)
      STATE_IDLE:    return "IDLE";
      STATE_BIAS:    return "BIAS";
      STATE_ACQUIRE: return "ACQUIRE";
      STATE_TRACK:   return "TRACK";
      STATE_FAIL:    return "FAIL";
      default:       return $sformatf("%0d", value);
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  state_t value;
  int     cycles;
  bit     dco_kept;
  bit     held;

  initial begin
    release_reset();
    repeat (3) @(posedge fref);
    check(dut.state == STATE_IDLE && !dco_en && !lock && band == 5'd16 && fine == 7'd64,
          "idle after reset with band 16 and fine 64");

    // BIAS for 50 cycles with the register codes, then ACQUIRE
    write_register(ADDR_BAND, 8'd12);
    write_register(ADDR_FINE, 8'd50);
    write_register(ADDR_CONTROL, 8'h01);
    cycles = 0;
    held   = 1'b1;
    next_state(value);
    while (value == STATE_BIAS && cycles < 200) begin
      held &= dco_en && band == 5'd12 && fine == 7'd50 && phase_error == 8'd0;
      cycles++;
      next_state(value);
    end
    check(cycles == BIAS_CYCLES, $sformatf("BIAS lasts %0d cycles", cycles));
    check(held, "BIAS drives the DCO with the register band and fine");
    check(value == STATE_ACQUIRE && dco_en && !lock, $sformatf("BIAS goes to ACQUIRE (%s)", state_name(value)));

    // two-cycle entry: wait, then align with phi_E = +1/16
    check(dut.waiting && phase_error == 8'd0 && fine == 7'd50, "waiting cycle holds the preset code");
    next_state(value);
    check(dut.aligning && phase_error == 8'd1, $sformatf("aligned cycle shows +1/16 (%0d)", $signed(phase_error)));
    next_state(value);
    check(phase_error == 8'd1, "steady DCO keeps +1/16");

    // disable and restart
    write_register(ADDR_CONTROL, 8'h00);
    next_state(value);
    check(value == STATE_IDLE && !dco_en, "disable returns to IDLE with the DCO off");
    write_register(ADDR_CONTROL, 8'h01);
    repeat (10) next_state(value);
    write_register(ADDR_CONTROL, 8'h03);
    next_state(value);
    check(value == STATE_IDLE && !dco_en, "restart passes through IDLE with the DCO off");
    next_state(value);
    check(value == STATE_BIAS && dco_en, "restart begins BIAS again");
    write_register(ADDR_CONTROL, 8'h00);

    // preset mode starts ACQUIRE at once and keeps the DCO on
    write_register(ADDR_TEST, 8'h01);
    next_state(value);
    check(value == STATE_IDLE && !dco_en, "preset mode alone does not enable the DCO");
    write_register(ADDR_CONTROL, 8'h01);
    next_state(value);
    check(value == STATE_ACQUIRE && dco_en, $sformatf("preset enable starts ACQUIRE (%s)", state_name(value)));
    repeat (5) next_state(value);
    write_register(ADDR_CONTROL, 8'h03);
    dco_kept = dco_en;
    next_state(value);
    dco_kept &= dco_en;
    check(value == STATE_IDLE && dco_kept, "preset restart passes through IDLE with the DCO on");
    next_state(value);
    check(value == STATE_ACQUIRE && dco_en, "preset restart starts ACQUIRE again");
    write_register(ADDR_CONTROL, 8'h00);
    next_state(value);
    check(value == STATE_IDLE && !dco_en, "disable in preset mode turns the DCO off");

    // preset mode starting in tracking
    write_register(ADDR_TEST, 8'h03);
    write_register(ADDR_CONTROL, 8'h01);
    next_state(value);
    check(value == STATE_TRACK && gear && lock, "start in tracking gives TRACK, gear and lock");

    // a new word restarts ACQUIRE, the same word or a refused one does not
    write_register(ADDR_WORD, 8'd8);
    repeat (3) next_state(value);
    check(value == STATE_TRACK && !dut.waiting, "same word leaves TRACK alone");
    write_register(ADDR_WORD, 8'd11);
    repeat (3) next_state(value);
    check(value == STATE_TRACK && !dut.waiting, "refused word leaves TRACK alone");
    write_register(ADDR_FINE, 8'd77);
    write_register(ADDR_WORD, 8'd6);
    next_state(value);
    check(value == STATE_ACQUIRE && dut.waiting && !gear && !lock && fine == 7'd77,
          "new word restarts ACQUIRE from the fine register");
    next_state(value);
    check(dut.aligning && phase_error == 8'd1, "new word realigns the reference");
    repeat (4) next_state(value);
    check(phase_error == 8'd1, $sformatf("detector at +1/16 with N = 6 (%0d)", $signed(phase_error)));

    // gear shift on a steady DCO, and hold
    repeat (GEAR_CYCLES) next_state(value);
    check(value == STATE_TRACK && gear && lock, "steady phase shifts to TRACK");
    write_register(ADDR_CONTROL, 8'h00);
    write_register(ADDR_TEST, 8'h05);
    write_register(ADDR_CONTROL, 8'h01);
    repeat (3 * GEAR_CYCLES) next_state(value);
    check(value == STATE_ACQUIRE && !gear && !lock, "hold keeps ACQUIRE");
    write_register(ADDR_TEST, 8'h01);
    repeat (2) next_state(value);
    check(value == STATE_TRACK && gear, "release of hold shifts");

    report("sequencer_test");
    $finish;
  end

endmodule

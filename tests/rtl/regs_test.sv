// -----------------------------------------------------------------------------
// regs_test.sv   register map, word checks and status
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module regs_test;

  import vintap_pkg::*;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  logic [7:0] phase = 8'b0000_1111;
  logic [4:0] count = '0;

  vintap_logic dut (.*);

  // ---------------------------------------------------------------------------
  // Access helpers
  // ---------------------------------------------------------------------------

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(posedge fref);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic expect_register(input logic [2:0] address, input logic [7:0] value, input string what);
    logic [7:0] data;
    read_register(address, data);
    check(data === value, $sformatf("%s: address %0d reads %02h, expected %02h", what, address, data, value));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  logic [7:0] data;

  // preset start in TRACK, or in ACQUIRE with hold, after the division
  task automatic start_preset(input logic [7:0] test_bits);
    write_register(ADDR_TEST, test_bits);
    write_register(ADDR_CONTROL, 8'h01);
    repeat (DIVIDE_CYCLES + 6) @(posedge fref);
  endtask

  initial begin
    release_reset();
    repeat (3) @(posedge fref);

    // reset values
    expect_register(ADDR_CONTROL, 8'h00, "reset control");
    expect_register(ADDR_WORD,    8'h08, "reset word");
    expect_register(ADDR_STATUS,  8'h00, "reset status");
    expect_register(ADDR_BAND,    8'd32, "reset band");
    expect_register(ADDR_FINE,    8'd64, "reset fine");
    expect_register(ADDR_GAIN,    8'(GAIN_RESET), "reset gain");
    expect_register(ADDR_TEST,    8'h00, "reset test");
    expect_register(ADDR_RESTART, 8'h00, "reset restarts and bubbles");

    // control word limits: 3, 9 and 15 and 0 are refused, 4..8 taken
    write_register(ADDR_WORD, 8'd3);
    expect_register(ADDR_WORD,   8'd8,  "word 3 refused");
    expect_register(ADDR_STATUS, 8'h04, "word 3 sets word_error");
    write_register(ADDR_WORD, 8'd9);
    expect_register(ADDR_WORD,   8'd8,  "word 9 refused");
    expect_register(ADDR_STATUS, 8'h04, "word 9 keeps word_error");
    write_register(ADDR_WORD, 8'd4);
    expect_register(ADDR_WORD,   8'd4,  "word 4 accepted");
    expect_register(ADDR_STATUS, 8'h00, "word 4 clears word_error");
    write_register(ADDR_WORD, 8'd0);
    expect_register(ADDR_WORD,   8'd4,  "word 0 refused");
    expect_register(ADDR_STATUS, 8'h04, "word 0 sets word_error");
    write_register(ADDR_WORD, 8'd8);
    expect_register(ADDR_WORD,   8'd8,  "word 8 accepted");
    expect_register(ADDR_STATUS, 8'h00, "word 8 clears word_error");
    write_register(ADDR_WORD, 8'd15);
    expect_register(ADDR_WORD,   8'd8,  "word 15 refused");
    write_register(ADDR_WORD, 8'd20);
    expect_register(ADDR_WORD,   8'd8,  "word 20 refused");
    write_register(ADDR_WORD, 8'd6);
    expect_register(ADDR_WORD,   8'd6,  "word 6 accepted");
    write_register(ADDR_WORD, 8'd8);

    // plain read-write registers
    write_register(ADDR_GAIN, 8'hA5);
    @(posedge fref);
    expect_register(ADDR_GAIN, 8'hA5, "gain");
    write_register(ADDR_TEST, 8'h06);
    expect_register(ADDR_TEST, 8'h06, "test bits");
    write_register(ADDR_TEST, 8'h00);
    write_register(ADDR_BAND, 8'hC7);
    write_register(ADDR_FINE, 8'd100);
    expect_register(ADDR_BAND, 8'd7,   "band follows its six bits while idle");
    expect_register(ADDR_FINE, 8'd100, "fine follows its register while idle");
    check(band == 6'd7 && fine == 7'd100, "band and fine outputs follow while idle");
    write_register(ADDR_STATUS, 8'hFF);
    expect_register(ADDR_STATUS, 8'h00, "status is read-only");
    write_register(ADDR_RESTART, 8'hFF);
    expect_register(ADDR_RESTART, 8'h00, "restart count is read-only");

    // restart is self-clearing
    write_register(ADDR_CONTROL, 8'h02);
    @(negedge fref);
    #1;
    check(dut.restart === 1'b1, "restart is set by the write");
    @(negedge fref);
    #1;
    check(reg_rdata === 8'h00 && dut.restart === 1'b0, "restart clears after one cycle");

    // status in tracking, band and fine in use
    write_register(ADDR_GAIN, 8'd77);
    write_register(ADDR_BAND, 8'd5);
    write_register(ADDR_FINE, 8'd70);
    start_preset(8'h03);
    expect_register(ADDR_STATUS, {STATE_TRACK, 4'b1000}, "status in tracking");
    expect_register(ADDR_CONTROL, 8'h01, "enable reads back");
    expect_register(ADDR_BAND, 8'd5, "band in use");
    write_register(ADDR_BAND, 8'd9);
    expect_register(ADDR_BAND, 8'd5, "band in use is held while running");
    check(band == 6'd5, "band output held while running");
    write_register(ADDR_CONTROL, 8'h00);
    repeat (2) @(posedge fref);
    expect_register(ADDR_STATUS, 8'h00, "status after disable");
    expect_register(ADDR_BAND, 8'd9, "band follows its register after disable");

    start_preset(8'h05);
    expect_register(ADDR_STATUS, {STATE_ACQUIRE, 4'b0000}, "status in acquisition");
    write_register(ADDR_WORD, 8'd2);
    expect_register(ADDR_STATUS, {STATE_ACQUIRE, 4'b0100}, "word_error while running, no restart");
    write_register(ADDR_CONTROL, 8'h00);

    // bubbled codes are counted
    @(posedge fref);
    phase = 8'b0101_0101;
    repeat (3) @(posedge fref);
    phase = 8'b0000_1111;
    @(posedge fref);
    read_register(ADDR_RESTART, data);
    check(data[5:0] == 6'd3 && data[7:6] == 2'd0, $sformatf("three bubbled codes counted (%02h)", data));

    report("regs_test");
    $finish;
  end

endmodule

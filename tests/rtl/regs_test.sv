// -----------------------------------------------------------------------------
// regs_test.sv   register map, word checks and coefficient window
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

  logic [7:0] reset_bytes [COEFF_BYTES];
  logic [7:0] data;

  initial begin
    for (int b = 0; b < COEFF_BYTES; b++)
      reset_bytes[b] = COEFF_RESET[8*b +: 8];

    release_reset();
    repeat (3) @(posedge fref);

    // reset values
    expect_register(ADDR_CONTROL, 8'h00, "reset control");
    expect_register(ADDR_WORD,    8'h08, "reset word");
    expect_register(ADDR_STATUS,  8'h00, "reset status");
    expect_register(ADDR_BAND,    8'd16, "reset band");
    expect_register(ADDR_FINE,    8'd64, "reset fine");
    expect_register(ADDR_GAIN,    8'h00, "reset gain");
    expect_register(ADDR_TEST,    8'h00, "reset test");
    expect_register(ADDR_COEFF,   ALPHA_ACQ_T0, "reset coefficient 0");

    // control word limits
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
    write_register(ADDR_WORD, 8'd6);
    expect_register(ADDR_WORD,   8'd6,  "word 6 accepted");
    write_register(ADDR_WORD, 8'd8);

    // plain read-write registers
    write_register(ADDR_GAIN, 8'hA5);
    expect_register(ADDR_GAIN, 8'hA5, "gain");
    write_register(ADDR_TEST, 8'h06);
    expect_register(ADDR_TEST, 8'h06, "test bits");
    write_register(ADDR_TEST, 8'h00);
    write_register(ADDR_BAND, 8'd7);
    write_register(ADDR_FINE, 8'd100);
    expect_register(ADDR_BAND, 8'd7,   "band follows its register while idle");
    expect_register(ADDR_FINE, 8'd100, "fine follows its register while idle");
    write_register(ADDR_STATUS, 8'hFF);
    expect_register(ADDR_STATUS, 8'h00, "status is read-only");

    // coefficient window: reads return the byte at the pointer
    write_register(ADDR_TEST, 8'h00);
    for (int b = 0; b < COEFF_BYTES; b++) begin
      expect_register(ADDR_COEFF, reset_bytes[b], $sformatf("coefficient %0d before write", b));
      write_register(ADDR_COEFF, 8'(8'h10 + b));
    end
    expect_register(ADDR_COEFF, 8'h10, "pointer wraps to 0 after 12 writes");
    check(dut.coefficients[8*ALPHA_ACQ +: 24] == 24'h121110, "alpha_acq holds bytes 0..2");
    check(dut.coefficients[8*RHO_ACQ   +: 24] == 24'h151413, "rho_acq holds bytes 3..5");
    check(dut.coefficients[8*ALPHA_TRK +: 24] == 24'h181716, "alpha_trk holds bytes 6..8");
    check(dut.coefficients[8*RHO_TRK   +: 24] == 24'h1B1A19, "rho_trk holds bytes 9..11");
    write_register(ADDR_COEFF, 8'hE0);
    write_register(ADDR_COEFF, 8'hE1);
    expect_register(ADDR_COEFF, 8'h12, "pointer at 2");
    write_register(ADDR_TEST, 8'h00);
    expect_register(ADDR_COEFF, 8'hE0, "test write resets the pointer");
    check(dut.coefficients[15:0] == 16'hE1E0, "rewritten bytes 0 and 1");

    // restart is self-clearing
    write_register(ADDR_CONTROL, 8'h02);
    @(negedge fref);
    #1;
    check(reg_rdata === 8'h00 && dut.restart === 1'b0, "restart clears after one cycle");

    // status in tracking, band and fine in use
    write_register(ADDR_BAND, 8'd5);
    write_register(ADDR_FINE, 8'd70);
    write_register(ADDR_TEST, 8'h03);
    write_register(ADDR_CONTROL, 8'h01);
    expect_register(ADDR_STATUS, {STATE_TRACK, 4'b1001}, "status in tracking");
    expect_register(ADDR_CONTROL, 8'h01, "enable reads back");
    expect_register(ADDR_BAND, 8'd5, "band in use");
    write_register(ADDR_BAND, 8'd9);
    expect_register(ADDR_BAND, 8'd5, "band in use is held while running");
    check(band == 5'd5, "band output held while running");
    write_register(ADDR_CONTROL, 8'h00);
    repeat (2) @(posedge fref);
    expect_register(ADDR_STATUS, 8'h00, "status after disable");
    expect_register(ADDR_BAND, 8'd9, "band follows its register after disable");

    write_register(ADDR_TEST, 8'h05);
    write_register(ADDR_CONTROL, 8'h01);
    expect_register(ADDR_STATUS, {STATE_ACQUIRE, 4'b0000}, "status in acquisition");
    write_register(ADDR_WORD, 8'd2);
    expect_register(ADDR_STATUS, {STATE_ACQUIRE, 4'b0100}, "word_error while running");

    report("regs_test");
    $finish;
  end

endmodule

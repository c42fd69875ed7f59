// -----------------------------------------------------------------------------
// reset_test.sv   no unknown output bit after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 10.0;

  logic        fref = 1'b0;
  logic        rst_n = 1'b1;
  logic [0:26] logic_din;
  logic [0:33] logic_dout;
  logic [0:14] capture_din;
  logic [0:8]  capture_dout;

  int passed = 0;
  int failed = 0;

  // every input other than the clock and reset is held at 0
  assign logic_din   = {fref, rst_n, 25'd0};
  assign capture_din = {fref, rst_n, 13'd0};

  vintap_logic_cosim   logic_wrapper   (.din(logic_din),   .dout(logic_dout[0:31]),
                                        .dout_gear(logic_dout[32]), .dout_bypass(logic_dout[33]));
  vintap_capture_cosim capture_wrapper (.din(capture_din), .dout(capture_dout));

  // ---------------------------------------------------------------------------
  // Unknown bits, accumulated over every check
  // ---------------------------------------------------------------------------

  logic [42:0] unknown = '0;

  task automatic sample(input string when);
    logic [42:0] outputs;
    logic [42:0] now;
    outputs = {capture_dout, logic_dout};
    for (int b = 0; b < 43; b++)
      now[b] = $isunknown(outputs[b]);
    unknown |= now;
    if (now != '0) begin
      failed++;
      $display("FAIL %s: logic dout %b, capture dout %b", when, logic_dout, capture_dout);
    end else begin
      passed++;
    end
  endtask

  initial begin
    int count;

    // reset asserted before any clock edge
    #1 rst_n = 1'b0;
    #1 sample("reset asserted, no clock");

    // clocked in reset, then released
    for (int k = 0; k < 12; k++) begin
      if (k == 4)
        rst_n = 1'b1;
      #(PERIOD / 2 - 1) fref = 1'b1;
      #1 sample($sformatf("rising edge %0d, rst_n %b", k, rst_n));
      #(PERIOD / 2 - 1) fref = 1'b0;
      #1 sample($sformatf("falling edge %0d, rst_n %b", k, rst_n));
    end

    count = $countones(unknown);
    $display("reset_unknown_bits = %0d", count);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || count != 0)
      $fatal(1, "reset_test failed");
    $finish;
  end

endmodule

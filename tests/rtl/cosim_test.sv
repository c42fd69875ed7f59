// -----------------------------------------------------------------------------
// cosim_test.sv   bit map of the d_cosim wrappers
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cosim_test;

  `define HARNESS_LOGIC_PORTS
  `include "harness.svh"

  logic [7:0] phase = '0;
  logic [4:0] count = '0;

  // ---------------------------------------------------------------------------
  // Wrappers against the bare blocks
  // ---------------------------------------------------------------------------

  // The wrapper ports are ascending, so bits are copied by index. A plain
  // assignment would reverse them.
  logic [26:0] logic_inputs;
  logic [14:0] capture_inputs;
  logic [0:26] logic_din;
  logic [0:14] capture_din;
  logic [0:33] logic_port;
  logic [0:8]  capture_port;
  logic [33:0] logic_dout;
  logic [8:0]  capture_dout;

  assign logic_inputs   = {reg_we, reg_wdata, reg_addr, count, phase, rst_n, fref};
  assign capture_inputs = {count, phase, rst_n, fref};

  for (genvar b = 0; b < 27; b++) begin : logic_in
    assign logic_din[b] = logic_inputs[b];
  end
  for (genvar b = 0; b < 15; b++) begin : capture_in
    assign capture_din[b] = capture_inputs[b];
  end
  for (genvar b = 0; b < 34; b++) begin : logic_out
    assign logic_dout[b] = logic_port[b];
  end
  for (genvar b = 0; b < 9; b++) begin : capture_out
    assign capture_dout[b] = capture_port[b];
  end

  vintap_logic_cosim   logic_wrapper   (.din(logic_din),   .dout(logic_port[0:31]),
                                        .dout_gear(logic_port[32]), .dout_bypass(logic_port[33]));
  vintap_capture_cosim capture_wrapper (.din(capture_din), .dout(capture_port));

  vintap_logic bare_logic (.*);

  logic [1:0] reset_pipe;
  logic [8:0] rv;
  logic [8:0] predicted;
  logic [2:0] segment;
  logic [7:0] edge_mark;
  logic [4:0] count_held;
  logic [1:0] take;
  logic [7:0][1:0] take_of;
  logic [1:0] slip;
  logic       trusted;
  logic       clean;
  logic [5:0] bubbles;

  always_ff @(negedge fref or negedge rst_n)
    if (!rst_n)
      reset_pipe <= '0;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  vintap_capture bare_capture (
    .fref        (fref),
    .rst_n       (reset_pipe[1]),
    .step        (1'b0),
    .late        (1'b0),
    .word_rate   (1'b0),
    .word        (4'd0),
    .phase       (phase),
    .count       (count),
    .rv          (rv),
    .predicted   (predicted),
    .segment     (segment),
    .edge_mark   (edge_mark),
    .count_held  (count_held),
    .take        (take),
    .take_of     (take_of),
    .slip        (slip),
    .trusted     (trusted),
    .clean       (clean),
    .bubbles     (bubbles)
  );

  // ---------------------------------------------------------------------------
  // Random stimulus, compared on both edges
  // ---------------------------------------------------------------------------

  task automatic compare(input string when);
    logic [33:0] expected_logic;
    expected_logic = {bias_bypass, gear, phase_error, reg_rdata, cal_fail, lock, dco_en, fine, band};
    check(logic_dout === expected_logic && capture_dout === rv,
          $sformatf("%s: logic dout %h expected %h, capture dout %h expected %h", when,
                    logic_dout, expected_logic, capture_dout, rv));
  endtask

  initial begin
    int unsigned value;
    seed          = 32'h6C07_8E29;
    failure_limit = 5;
    release_reset();
    repeat (3) @(posedge fref);

    // preset start in tracking so gear is high, then random traffic
    @(posedge fref);
    {reg_we, reg_addr, reg_wdata} = {1'b1, 3'd6, 8'h03};
    @(posedge fref);
    {reg_we, reg_addr, reg_wdata} = {1'b1, 3'd0, 8'h01};
    @(posedge fref);
    reg_we = 1'b0;
    repeat (24) @(posedge fref);
    #1 compare("tracking");
    if (!gear)
      $fatal(1, "cosim_test did not reach tracking (state %0d)", bare_logic.state);
    for (int k = 0; k < 3000; k++) begin
      @(posedge fref);
      value = random_word();
      phase = value[7:0];
      count = value[12:8];
      reg_addr  = value[15:13];
      reg_wdata = value[23:16];
      reg_we    = (value[31:28] == 4'd0) && (value[15:13] != 3'd0 || value[16]);
      #1 compare($sformatf("cycle %0d after the rising edge", k));
      @(negedge fref);
      #1 compare($sformatf("cycle %0d after the falling edge", k));
    end

    report("cosim_test");
    $finish;
  end

endmodule

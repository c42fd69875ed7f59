// -----------------------------------------------------------------------------
// harness.svh   clock, checks and DCO models shared by the testbenches
// -----------------------------------------------------------------------------

  // ---------------------------------------------------------------------------
  // FREF and reset
  // ---------------------------------------------------------------------------

  localparam real PERIOD = 10.0;

  // Sampler code and count follow the FREF rising edge by this delay, as on
  // the chip, so that registers on that edge take the sample before.
  localparam real ARRIVAL = 0.5;

  logic fref = 1'b0;
  logic rst_n = 1'b0;

  always #(PERIOD / 2) fref = ~fref;

  // power-on reset, released on the second falling edge
  task automatic release_reset();
    repeat (2) @(negedge fref);
    rst_n = 1'b1;
  endtask

  // reset pulse up to the first rising edge after a falling edge
  task automatic pulse_reset();
    rst_n = 1'b0;
    @(negedge fref);
    @(posedge fref);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Checks and verdict
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  // A limit above zero stops the printing after that many failures, so a
  // long random run does not flood the log. Every failure is still counted.
  int failure_limit = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failure_limit == 0 || failed <= failure_limit)
        $display("FAIL %s", what);
    end
  endtask

  // run.sh reads the last "N passed, N failed" line as the verdict
  task automatic report(input string name);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "%s failed", name);
  endtask

  // ---------------------------------------------------------------------------
  // Random draws
  // ---------------------------------------------------------------------------

  // Fixed-seed xorshift, so every simulator draws the same sequence. A
  // testbench that draws must set a nonzero seed at time 0, because a zero
  // seed stays zero.
  int unsigned seed;

  function automatic int unsigned random_word();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic bit coin();
    int unsigned word;
    word = random_word();
    return word[16];
  endfunction

  // ---------------------------------------------------------------------------
  // Sampler and counter models
  // ---------------------------------------------------------------------------

  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction

  function automatic logic [7:0] sampler_code(input real theta);
    logic [7:0] code;
    real        f;
    for (int j = 0; j < 8; j++) begin
      f       = frac(theta - j / 8.0);
      code[j] = (f > 0.0) && (f < 0.5);
    end
    return code;
  endfunction

  // Inside the ambiguity window the retime flop may resolve either way.
  function automatic logic [4:0] edge_count(input real theta, input int offset, input bit random_late);
    int segment;
    int value;
    segment = int'($floor(8.0 * frac(theta)));
    value   = int'($floor(theta)) + offset;
    if (random_late && segment >= vintap_pkg::RETIME_CODE - 1 && segment <= vintap_pkg::RETIME_CODE + 1)
      value = value + int'(coin());
    else if (frac(theta) > 0.5)
      value = value + 1;
    return 5'(value);
  endfunction

  // A testbench around vintap_logic defines HARNESS_LOGIC_PORTS before the
  // include to take this section.

`ifdef HARNESS_LOGIC_PORTS

  // ---------------------------------------------------------------------------
  // vintap_logic register bus and outputs
  // ---------------------------------------------------------------------------

  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [6:0] fine;
  logic       dco_en;
  logic       bias_bypass;
  logic       lock;
  logic       cal_fail;
  logic [7:0] phase_error;
  logic       gear;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(posedge fref);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge fref);
    reg_we    = 1'b0;
  endtask

`endif

`undef HARNESS_LOGIC_PORTS

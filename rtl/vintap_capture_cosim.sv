// -----------------------------------------------------------------------------
// vintap_capture_cosim.sv   d_cosim wrapper of the phase capture
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// d_cosim hands the first node of a vector to its leftmost bit, so the ports
// are declared ascending and a deck lists its nodes from bit 0 upwards.
// An input flop resolves a level between the thresholds, so an unknown bit
// from the simulator's bridges is read as 0 rather than carried into the
// registers.
module vintap_capture_cosim (
  input  logic [0:14] din,
  output logic [0:8]  dout
);

  logic [14:0] inputs;
  logic [8:0]  rv;
  logic [1:0]  reset_pipe;
  logic [8:0]  predicted;
  logic        clean;
  logic [5:0]  bubbles;

  for (genvar b = 0; b < 15; b++) begin : input_bits
    assign inputs[b] = din[b] === 1'b1;
  end

  for (genvar b = 0; b < 9; b++) begin : output_bits
    assign dout[b] = rv[b];
  end

  // reset release
  always_ff @(negedge inputs[0] or negedge inputs[1]) begin
    if (!inputs[1])
      reset_pipe <= '0;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};
  end

  // open loop, so the prediction extrapolates the last increment
  vintap_capture capture (
    .fref          (inputs[0]),
    .rst_n     (reset_pipe[1]),
    .step      (1'b0),
    .late      (1'b0),
    .word_rate (1'b0),
    .word      (4'd0),
    .phase     (inputs[9:2]),
    .count     (inputs[14:10]),
    .rv        (rv),
    .predicted (predicted),
    .clean     (clean),
    .bubbles   (bubbles)
  );

endmodule

`default_nettype wire

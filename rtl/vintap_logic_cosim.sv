// -----------------------------------------------------------------------------
// vintap_logic_cosim.sv   d_cosim wrapper of the loop logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// d_cosim hands the first node of a vector to its leftmost bit, so the ports
// are declared ascending and a deck lists its nodes from bit 0 upwards.
// The Icarus shim of d_cosim takes at most 32 bits a port and loops for ever
// on a wider one, so gear and bias_bypass have ports of their own after dout.
// An input flop resolves a level between the thresholds, so an unknown bit
// from the simulator's bridges is read as 0 rather than carried into the
// registers.
module vintap_logic_cosim (
  input  logic [0:26] din,
  output logic [0:31] dout,
  output logic        dout_gear,
  output logic        dout_bypass
);

  logic [26:0] inputs;
  logic [33:0] outputs;

  for (genvar b = 0; b < 27; b++) begin : input_bits
    assign inputs[b] = din[b] === 1'b1;
  end

  for (genvar b = 0; b < 32; b++) begin : output_bits
    assign dout[b] = outputs[b];
  end

  assign dout_gear   = outputs[32];
  assign dout_bypass = outputs[33];

  vintap_logic core (
    .fref        (inputs[0]),
    .rst_n       (inputs[1]),
    .phase       (inputs[9:2]),
    .count       (inputs[14:10]),
    .reg_addr    (inputs[17:15]),
    .reg_wdata   (inputs[25:18]),
    .reg_we      (inputs[26]),
    .reg_rdata   (outputs[23:16]),
    .band        (outputs[5:0]),
    .fine        (outputs[12:6]),
    .dco_en      (outputs[13]),
    .bias_bypass (outputs[33]),
    .lock        (outputs[14]),
    .cal_fail    (outputs[15]),
    .phase_error (outputs[31:24]),
    .gear        (outputs[32])
  );

endmodule

`default_nettype wire

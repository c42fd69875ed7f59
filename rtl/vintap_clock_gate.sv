// -----------------------------------------------------------------------------
// vintap_clock_gate.sv   clock gate for falling-edge registers
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// The registers take the FREF falling edge, so the latch must be transparent
// while FREF is low and hold through the high phase, as the kit's dlclkp
// does with FREF on CLK. An enable launched on a falling edge then has half
// a period, up to the rising edge, and gated_clock falls with FREF only when
// the enable was high at that rising edge. Synthesis takes the kit cell
// (read_slang defines SYNTHESIS), and Icarus the model of its function.
module vintap_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );

`else

  logic enable_latched;

  always_latch begin
    if (!clock)
      enable_latched <= enable;
  end

  assign gated_clock = clock && enable_latched;

`endif

endmodule

`default_nettype wire

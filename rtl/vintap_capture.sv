// -----------------------------------------------------------------------------
// vintap_capture.sv   variable phase from sampler code and count
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module vintap_capture
  import vintap_pkg::*;
(
  input  logic                   fref,
  input  logic                   rst_n,
  input  logic                   history_clear,
  input  logic [7:0]             phase,
  input  logic [4:0]             count,
  output logic [PHASE_WIDTH-1:0] rv,
  output logic [7:0]             bubbles
);

  // ---------------------------------------------------------------------------
  // Input registers
  // ---------------------------------------------------------------------------

  // The samplers settle 3 ns after the FREF rising edge, which leaves 2 ns to
  // the falling edge. Code and count are therefore registered as they come,
  // and everything below runs in the following full period.
  logic [7:0] code_in;
  logic [4:0] count_in;

  // ---------------------------------------------------------------------------
  // Sampler code
  // ---------------------------------------------------------------------------

  logic [7:0] edge_mark;
  logic [2:0] edge_code;
  logic       clean;

  logic [2:0] window_ones [8];
  logic [2:0] window_code;
  logic [2:0] best_ones;
  logic [2:0] segment;

  // run of ones ending at bit k
  always_comb begin
    edge_code = '0;
    for (int j = 0; j < 8; j++) begin
      edge_mark[j] = code_in[j] & ~code_in[(j + 1) % 8];
      if (edge_mark[j])
        edge_code = 3'(j);
    end
  end

  assign clean = (edge_mark != '0) && ((edge_mark & (edge_mark - 8'd1)) == '0);

  // A bubbled code takes the four-bit window with the most ones. Ties go to
  // the lowest window, so an all-zero or all-one code still decodes.
  always_comb begin
    window_code = '0;
    best_ones   = '0;
    for (int c = 0; c < 8; c++) begin
      window_ones[c] = 3'(code_in[c]) + 3'(code_in[(c + 7) % 8])
                     + 3'(code_in[(c + 6) % 8]) + 3'(code_in[(c + 5) % 8]);
      if (c == 0 || window_ones[c] > best_ones) begin
        window_code = 3'(c);
        best_ones   = window_ones[c];
      end
    end
  end

  assign segment = clean ? edge_code : window_code;

  // ---------------------------------------------------------------------------
  // Integer part
  // ---------------------------------------------------------------------------

  logic [PHASE_WIDTH-1:0] rv_prev;
  logic [PHASE_WIDTH-1:0] rv_prev2;
  logic [PHASE_WIDTH-1:0] predicted;
  logic [PHASE_WIDTH-1:0] candidate_high;
  logic [PHASE_WIDTH-1:0] offset;
  logic [1:0]             history;
  logic                   trusted;
  logic                   in_window;
  logic                   take_low;

  assign candidate_high = {count_in, segment, 1'b0};
  assign predicted      = (rv_prev << 1) - rv_prev2;
  assign offset         = candidate_high - predicted;

  // The counter and the retime flop are clocked through the clock buffer,
  // so the retiming edge sits at 1/2 UI plus that delay in sampler phase,
  // a different share of the period at every frequency and corner. The
  // window therefore runs from one code below RETIME_CODE to the top code.
  assign in_window      = segment >= RETIME_CODE - 3'd1;

  // The prediction needs two captures a full period apart from a running
  // DCO. The history is cleared while the DCO is off, and the first capture
  // after it starts has seen only half a period, so the fixed rule is used
  // for three captures.
  assign trusted = history == 2'd3;

  // The low candidate sits 16 steps below the high one, so it is the nearer
  // one on the 32 UI circle when the high one is 9 to 263 steps above the
  // prediction. Ties at 8 and 264 fall back to the fixed rule.
  always_comb begin
    if (in_window && trusted && offset != 9'd8 && offset != 9'd264)
      take_low = (offset > 9'd8) && (offset < 9'd264);
    else
      take_low = segment >= RETIME_CODE;
  end

  assign rv = {count_in - 5'(take_low), segment, 1'b0};

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      code_in  <= '0;
      count_in <= '0;
      rv_prev  <= '0;
      rv_prev2 <= '0;
      history  <= '0;
      bubbles  <= '0;
    end else begin
      code_in  <= phase;
      count_in <= count;
      rv_prev  <= rv;
      rv_prev2 <= rv_prev;

      if (history_clear)
        history <= '0;
      else if (!trusted)
        history <= history + 2'd1;

      if (!clean && (bubbles != 8'hFF))
        bubbles <= bubbles + 8'd1;
    end
  end

endmodule

`default_nettype wire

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
  input  logic                   step,
  input  logic                   late,
  input  logic                   word_rate,
  input  logic [3:0]             word,
  input  logic [7:0]             phase,
  input  logic [4:0]             count,
  output logic [PHASE_WIDTH-1:0] rv,
  output logic [PHASE_WIDTH-1:0] predicted,
  output logic [2:0]             segment,
  output logic [7:0]             edge_mark,
  output logic [4:0]             count_held,
  output logic                   take_low,
  output logic [7:0]             take_low_of,
  output logic                   trusted,
  output logic                   clean,
  output logic [5:0]             bubbles
);

  // ---------------------------------------------------------------------------
  // Input registers
  // ---------------------------------------------------------------------------

  // Code and count are registered as they come, because at 400 MHz the count
  // settles about 1 ns before the falling edge.
  logic [7:0] code_in;
  logic [4:0] count_in;

  // Band trials run the DCO down to about 250 MHz, where the count can
  // settle after the falling edge. With late set, code and count are taken
  // at the next rising edge instead, a cycle after their sample, and the
  // step flag is delayed by the same cycle.
  logic [7:0] code_late;
  logic [4:0] count_late;
  logic       step_before;

  always_ff @(posedge fref or negedge rst_n) begin
    if (!rst_n) begin
      code_late  <= '0;
      count_late <= '0;
    end else begin
      code_late  <= phase;
      count_late <= count;
    end
  end

  // ---------------------------------------------------------------------------
  // Sampler code
  // ---------------------------------------------------------------------------

  // falling end of the run of ones
  always_comb begin
    for (int j = 0; j < 8; j++)
      edge_mark[j] = code_in[j] & ~code_in[(j + 1) % 8];
  end

  assign clean   = (edge_mark != '0) && ((edge_mark & (edge_mark - 8'd1)) == '0);
  assign segment = {edge_mark[4] | edge_mark[5] | edge_mark[6] | edge_mark[7],
                    edge_mark[2] | edge_mark[3] | edge_mark[6] | edge_mark[7],
                    edge_mark[1] | edge_mark[3] | edge_mark[5] | edge_mark[7]};

  // ---------------------------------------------------------------------------
  // Count choice
  // ---------------------------------------------------------------------------

  // The count is one too high when FREF came after the retime edge. Inside
  // the ambiguity window the candidate nearest the prediction is taken,
  // elsewhere and while the prediction is not trusted the fixed rule. The
  // choice is formed for every sampler edge from registers, and the edge
  // found in the code picks one.
  logic [2:0] untrusted;
  logic [4:0] count_lead;
  logic [2:0] low_from_lead;

  assign trusted    = !untrusted[1] && !untrusted[2];
  assign count_lead = count_in - predicted[8:4];

  // low when the count leads the predicted integer part by 1 to 15
  for (genvar d = 0; d < 3; d++) begin : lead
    logic [4:0] lead;
    assign lead             = count_lead - 5'(d - 1);
    assign low_from_lead[d] = (lead != 5'd0) && !lead[4];
  end

  // The predicted integer part is the prediction less the sampled fraction,
  // rounded. Ties between the two candidates take the fixed rule.
  for (genvar e = 0; e < 8; e++) begin : edge_choice
    if (e >= RETIME_CODE - 1 && e <= RETIME_CODE + 1) begin : window
      logic signed [3:0] fraction_lead;
      logic              tie;
      logic              predicted_low;
      assign fraction_lead  = $signed({1'b0, predicted[3:1]}) - $signed(4'(e));
      assign tie            = (fraction_lead == 4'sd4) || (fraction_lead == -4'sd4);
      assign predicted_low  = (fraction_lead > 4'sd4)  ? low_from_lead[2]
                            : (fraction_lead < -4'sd4) ? low_from_lead[0]
                            :                            low_from_lead[1];
      assign take_low_of[e] = (trusted && !tie) ? predicted_low : (e >= RETIME_CODE);
    end else begin : fixed
      assign take_low_of[e] = e >= RETIME_CODE;
    end
  end

  assign take_low = |(edge_mark & take_low_of);

  // a bubbled code takes the prediction
  assign rv         = clean ? {count_in - 5'(take_low), segment, 1'b0} : predicted;
  assign count_held = count_in;

  // ---------------------------------------------------------------------------
  // Prediction
  // ---------------------------------------------------------------------------

  // In the loop the DCO runs at N times FREF, so the next phase is this one
  // plus N. Open loop it is this one plus the last increment. A reference
  // step must not be extrapolated, because it would read as two UI.
  // It is formed for both count choices, which then picks one.
  logic [PHASE_WIDTH-1:0] rv_previous;
  logic [PHASE_WIDTH-1:0] rv_keep;
  logic [PHASE_WIDTH-1:0] rv_less;
  logic [PHASE_WIDTH-1:0] predicted_keep;
  logic [PHASE_WIDTH-1:0] predicted_less;
  logic [PHASE_WIDTH-1:0] predicted_next;

  assign rv_keep        = clean ? {count_in, segment, 1'b0} : predicted;
  assign rv_less        = clean ? {count_in - 5'd1, segment, 1'b0} : predicted;
  assign predicted_keep = word_rate ? rv_keep + {1'b0, word, 4'd0} : (rv_keep << 1) - rv_previous;
  assign predicted_less = word_rate ? rv_less + {1'b0, word, 4'd0} : (rv_less << 1) - rv_previous;
  assign predicted_next = take_low ? predicted_less : predicted_keep;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge fref or negedge rst_n) begin
    if (!rst_n) begin
      code_in     <= '0;
      count_in    <= '0;
      step_before <= 1'b0;
      rv_previous <= '0;
      predicted   <= '0;
      untrusted   <= '1;
      bubbles     <= '0;
    end else begin
      code_in     <= late ? code_late : phase;
      count_in    <= late ? count_late : count;
      step_before <= step;
      rv_previous <= rv;
      predicted   <= predicted_next;

      // the two captures after a step are not trusted
      untrusted   <= {untrusted[1:0], late ? step_before : step};

      // a stopped DCO leaves a flat code, which is not counted
      if (!clean && code_in != '0 && code_in != '1 && bubbles != '1)
        bubbles <= bubbles + 6'd1;
    end
  end

endmodule

`default_nettype wire

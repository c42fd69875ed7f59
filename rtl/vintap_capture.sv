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
  output logic [1:0]             take,
  output logic [7:0][1:0]        take_of,
  output logic [1:0]             slip,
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
  //
  // The first capture after a start has no prediction, and where the
  // retiming edge lies inside the retime code it can take the wrong side of
  // it, which leaves every later phase one UI off. While that side is
  // unsure, a count two above the predicted integer part, or one below it,
  // shows the error. The phase is then taken two lower or one higher, so
  // that it stays with its prediction, and the capture reports a slip, by
  // which the reference moves with the phase into the right frame. The side
  // counts as sure once counts equal to and one above the prediction have
  // both been read, or the code has left the window.
  logic [2:0] untrusted;
  logic [4:0] count_lead;
  logic [1:0] take_from_lead [3];
  logic       unsure;
  logic       seen_keep;
  logic       seen_low;

  assign trusted    = !untrusted[1] && !untrusted[2];
  assign count_lead = count_in - predicted[8:4];

  function automatic logic [1:0] take_for(input logic [4:0] lead, input logic side_unsure);
    case (lead)
      5'd0:    return TAKE_KEEP;
      5'd2:    return side_unsure ? TAKE_TWO_LOW : TAKE_LOW;
      5'd31:   return side_unsure ? TAKE_HIGH : TAKE_KEEP;
      default: return lead[4] ? TAKE_KEEP : TAKE_LOW;
    endcase
  endfunction

  // lead of the count over the predicted integer part, for each wrap
  for (genvar d = 0; d < 3; d++) begin : lead
    assign take_from_lead[d] = take_for(count_lead - 5'(d - 1), unsure && word_rate);
  end

  // The predicted integer part is the prediction less the sampled fraction,
  // rounded. Ties between the two candidates take the fixed rule.
  for (genvar e = 0; e < 8; e++) begin : edge_choice
    if (e >= RETIME_CODE - 1 && e <= RETIME_CODE + 1) begin : window
      logic signed [3:0] fraction_lead;
      logic              tie;
      logic [1:0]        predicted_take;
      assign fraction_lead  = $signed({1'b0, predicted[3:1]}) - $signed(4'(e));
      assign tie            = (fraction_lead == 4'sd4) || (fraction_lead == -4'sd4);
      assign predicted_take = (fraction_lead > 4'sd4)  ? take_from_lead[2]
                            : (fraction_lead < -4'sd4) ? take_from_lead[0]
                            :                            take_from_lead[1];
      assign take_of[e]     = (trusted && !tie) ? predicted_take
                            : (e >= RETIME_CODE) ? TAKE_LOW : TAKE_KEEP;
    end else begin : fixed
      assign take_of[e] = (e >= RETIME_CODE) ? TAKE_LOW : TAKE_KEEP;
    end
  end

  always_comb begin
    take = TAKE_KEEP;
    for (int e = 0; e < 8; e++)
      take = take | ({2{edge_mark[e]}} & take_of[e]);
  end

  // A slip keeps this phase in the old frame and moves the next ones into
  // the right frame, one UI away. That frame takes one count off for a low
  // or two-low choice and none for keep or high.
  logic frame_low;
  logic in_window;

  assign slip       = !clean                 ? SLIP_NONE
                    : (take == TAKE_TWO_LOW) ? SLIP_UP
                    : (take == TAKE_HIGH)    ? SLIP_DOWN
                    :                          SLIP_NONE;
  assign frame_low  = take[0] ^ take[1];
  assign in_window  = |(edge_mark & 8'(7 << (RETIME_CODE - 1)));

  // a bubbled code takes the prediction
  assign rv         = clean ? {count_in - take_count(take), segment, 1'b0} : predicted;
  assign count_held = count_in;

  // ---------------------------------------------------------------------------
  // Prediction
  // ---------------------------------------------------------------------------

  // In the loop the DCO runs at N times FREF, so the next phase is this one
  // plus N. Open loop it is this one plus the last increment. A reference
  // step must not be extrapolated, because it would read as two UI.
  // It is formed for both frame counts, which then pick one.
  logic [PHASE_WIDTH-1:0] rv_previous;
  logic [PHASE_WIDTH-1:0] rv_keep;
  logic [PHASE_WIDTH-1:0] rv_less;
  logic [PHASE_WIDTH-1:0] rv_frame;
  logic [PHASE_WIDTH-1:0] predicted_keep;
  logic [PHASE_WIDTH-1:0] predicted_less;
  logic [PHASE_WIDTH-1:0] predicted_next;

  assign rv_keep        = clean ? {count_in, segment, 1'b0} : predicted;
  assign rv_less        = clean ? {count_in - 5'd1, segment, 1'b0} : predicted;
  assign predicted_keep = word_rate ? rv_keep + {1'b0, word, 4'd0} : (rv_keep << 1) - rv_previous;
  assign predicted_less = word_rate ? rv_less + {1'b0, word, 4'd0} : (rv_less << 1) - rv_previous;
  assign predicted_next = frame_low ? predicted_less : predicted_keep;
  assign rv_frame       = frame_low ? rv_less : rv_keep;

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
      unsure      <= 1'b0;
      seen_keep   <= 1'b0;
      seen_low    <= 1'b0;
    end else begin
      code_in     <= late ? code_late : phase;
      count_in    <= late ? count_late : count;
      step_before <= step;
      rv_previous <= rv_frame;
      predicted   <= predicted_next;

      // the two captures after a step are not trusted
      untrusted   <= {untrusted[1:0], late ? step_before : step};

      // side of the retiming edge
      if (!trusted) begin
        unsure    <= clean && in_window && word_rate;
        seen_keep <= 1'b0;
        seen_low  <= 1'b0;
      end else if (clean) begin
        if (!in_window || slip != SLIP_NONE || (seen_keep && seen_low))
          unsure <= 1'b0;
        if (in_window && take == TAKE_KEEP)
          seen_keep <= 1'b1;
        if (in_window && take == TAKE_LOW)
          seen_low <= 1'b1;
      end

      // a stopped DCO leaves a flat code, which is not counted
      if (!clean && code_in != '0 && code_in != '1 && bubbles != '1)
        bubbles <= bubbles + 6'd1;
    end
  end

endmodule

`default_nettype wire

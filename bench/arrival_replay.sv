// -----------------------------------------------------------------------------
// arrival_replay.sv   capture wrapper fed with recorded detector outputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// Each line of +stimulus holds the reset level, ph0 to ph7 and cnt0 to cnt4 as
// read at one FREF falling edge. Each line of +result holds rv, bit 0 first,
// after that edge.
module arrival_replay;

  logic [0:14] din;
  logic [0:8]  dout;
  logic        reset;
  logic [7:0]  phase;
  logic [4:0]  count;
  integer      source;
  integer      sink;
  integer      fields;
  string       stimulus;
  string       result;

  vintap_capture_cosim capture (.din(din), .dout(dout));

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("result=%s", result)) begin
      $display("arrival_replay: +stimulus and +result are needed");
      $fatal(1);
    end
    source = $fopen(stimulus, "r");
    sink   = $fopen(result, "w");
    if (source == 0 || sink == 0) begin
      $display("arrival_replay: cannot open %s or %s", stimulus, result);
      $fatal(1);
    end

    // reset asserted across one FREF cycle, as the sweep deck starts
    din = '0;
    din[1] = 1'b1;
    #1;
    din[1] = 1'b0;
    #1;
    din[0] = 1'b1;
    #5;
    din[0] = 1'b0;
    #5;
    while (!$feof(source)) begin
      fields = $fscanf(source, "%b %b %b\n", reset, phase, count);
      if (fields != 3) begin
        $display("arrival_replay: unreadable line in %s", stimulus);
        $fatal(1);
      end

      // rising edge, inputs settle, falling edge registers them
      din[0] = 1'b1;
      #2;
      din[1] = reset;
      for (int j = 0; j < 8; j++) din[2 + j] = phase[j];
      for (int j = 0; j < 5; j++) din[10 + j] = count[j];
      #3;
      din[0] = 1'b0;
      #1;
      for (int j = 8; j >= 0; j--) $fwrite(sink, "%b", dout[j]);
      $fwrite(sink, "\n");
      #4;
    end
    $fclose(source);
    $fclose(sink);
    $finish;
  end

endmodule

`default_nettype wire

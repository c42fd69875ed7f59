// -----------------------------------------------------------------------------
// logic_activity.sv   activity dump of the logic from lock in TRACK
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// A second top level beside vintap_logic. The dump starts on the first FREF
// rising edge with lock and the tracking gear both high and runs to the end
// of the simulation, so it holds whole FREF periods of a locked loop.
module logic_activity;

  string path;

  initial begin
    if (!$value$plusargs("activity_vcd=%s", path))
      $fatal(1, "logic_activity: no +activity_vcd=FILE");
    wait (vintap_logic.lock === 1'b1 && vintap_logic.gear === 1'b1);
    @(posedge vintap_logic.fref);
    $dumpfile(path);
    $dumpvars(0, vintap_logic);
  end

endmodule

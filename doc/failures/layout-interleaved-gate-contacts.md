# Layout: interleaved gate contacts on the node of the band bank

## 1. Failure

The first band_cell of layout/dco_core.tcl drew the PMOS switch of each bit as one device of the kit's procedure with several fingers (nf 2 to 8) and its gate contacts asked for below the row only (topc 0, botc 1), so that the node drains could leave the row upwards. Magic's extraction of that drawing joined the gate of b5n to the node and to VSS, and most top plates were left on nets of their own. The cell was not yet in `make layout`, so no LVS ran on it.

## 2. Cause

At L = 0.15 the fingers of a device are 0.44 um apart, too close for a row of gate contacts on one side. For nf > 1 and L below its min_allc, sky130::mos_draw then sets topc and botc to 1 and interleaves the contacts, whatever the parameters asked. Every second finger got its contact above the row, on the metal1 of the node drains going up, and the ground NMOS of the same bit got one on its VSS sources going down.

## 3. Fix

Each finger of a switch or a ground device is drawn as its own nf = 1 device, 1 um from the next, which is what the schematic's mult describes. Their drains and areas are the schematic's, so the node's junctions need no correction in the extracted loads. The top-plate side of each finger leaves the row downwards in metal2, so that no top-plate wire crosses the node's metal1. The redrawn cell is clean in Magic's full DRC and its extraction holds every switch between the node and its bit's top plates.

# Layout: interleaved gate contacts on the node of the band bank

## 1. Failure

The first band_cell of layout/dco_core.tcl drew the PMOS switch of each bit as one device of the kit's procedure with several fingers (nf 2 to 8) and its gate contacts asked for below the row only (topc 0, botc 1), so that the node drains could leave the row upwards. Magic's extraction of that drawing joined the gate of b5n to the node and to VSS, and most top plates were left on nets of their own. The cell was not yet in `make layout`, so no LVS ran on it.

## 2. Cause

At L = 0.15 the fingers of a device are 0.44 um apart, too close for a row of gate contacts on one side. For nf > 1 and L below its min_allc, sky130::mos_draw then sets topc and botc to 1 and interleaves the contacts, whatever the parameters asked. Every second finger got its contact above the row, on the metal1 of the node drains going up, and the ground NMOS of the same bit got one on its VSS sources going down.

## 3. Fix

A one-finger switch now asks for its gate contact on the far side only, which the procedure honours, and its drain goes to the node strap in metal1 on the near side. The switches of b4n and b5n of the resized bank have two and four fingers with the node inside, as the schematic has them. They keep the interleaved contacts, take node and top plate from the inside of the 2.1 um fingers through via1 to two metal2 straps, and join their gate contacts in metal1 beside the device. The top-plate side of every switch leaves away from the strap, so that no top-plate wire crosses the node's metal1. The cell is clean in Magic's full DRC and matched by netgen against the schematic in `make layout`.

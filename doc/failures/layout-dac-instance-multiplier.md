# Layout: netgen splits a DAC bit written with an instance multiplier

## 1. Failure

An LVS trial of dac_cell_row (four abutted units) against a reference holding `xdac f out dump vbd VDD VSS dac_cell m=4` failed. netgen flattened the instance into four dac_cell copies, each with its own unit node and bitn, 20 devices and 14 nets, where the extracted row has 5 devices with M = 4 and 8 nets.

## 2. Cause

ngspice applies the multiplier of an instance to the devices inside it, so the unit node and bitn of a bit are one node each, as the drawn rows share them. netgen instead makes m separate instances, each with its own inner nodes. dco_core wrote every DAC bit as `dac_cell m=2^k`, so the whole dco_core would have failed LVS against spice/dco_core.spice for that reason alone, however the array is drawn.

## 3. Fix

The unit node and bitn are ports of dac_cell (xschem/dac_cell.sch), and spice/dco_core.spice joins every unit of a bit to them by name, for example `xdac6 f6 f6n unit6 fine_sum fine_dump vbd VDD VSS dac_cell m=64`. ngspice reads the same circuit as before. netgen of dac_cell_row against `xdac bit bitn unit out dump vbd VDD VSS dac_cell m=4` now gives 5 devices and 8 nets on both sides, and the only difference left is that the row carries no port labels of its own. The LVS of dac_cell in `make layout` matches with its eight pins (commit 2b6a323). The patches in tests/faults still apply unchanged.

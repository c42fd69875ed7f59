# Layout: netgen splits a DAC bit written with an instance multiplier

## 1. Failure

An LVS trial of dac_cell_row (four abutted units) against a reference holding `xdac f out dump vbd VDD VSS dac_cell m=4` failed. netgen flattened the instance into four dac_cell copies, each with its own unit node and bitn, 20 devices and 14 nets, where the extracted row has 5 devices with M = 4 and 8 nets.

## 2. Cause

ngspice applies the multiplier of an instance to the devices inside it, so the unit node and bitn of a bit are one node each, as the drawn rows share them. netgen instead makes m separate instances. dco_core writes every DAC bit as `dac_cell m=2^k`, so the whole dco_core would fail LVS against spice/dco_core.spice for that reason alone, however the array is drawn.

## 3. Status

Open, with dco_core not yet assembled. The LVS reference made at run time must give each bit as the five devices of dac_cell with M = 2^k on each, which is how ngspice reads it, or the composition must write the bits that way. The drawn array extracts as exactly those 35 devices (section 2.5 of doc/layout.md).

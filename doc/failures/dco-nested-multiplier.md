# Oscillator: multipliers inside a multiplied cell

## 1. Failure

A first bank with four MIM units on one switch was drawn as a cell whose capacitor carried MF = 4, placed with m = 1 to 8 for the bits above b1. At tt, fine 0, band 32 ran at 661.6 MHz and band 31 at 608.1 MHz, where 32 units should have been slower than 31. An AC check of the cell alone read 2.645 fF, one unit, for the four-unit capacitor.

## 2. Cause

When any instance of a subcircuit carries m, ngspice applies that m to the devices inside and drops their own multipliers. The capacitor of every four-unit cell therefore held one unit times the instance multiplier. The same happens to a transistor with mult inside such a cell. The existing cells were not affected, because dac_cell and the former band_cell held only single devices.

## 3. Fix

band_cell now holds the whole six-bit bank of one ring node, with the multipliers on its own capacitors and switches, and dco_core places it once for each node without m. A note in the schematic says that the cell must never be placed with an instance multiplier. The check above reads 10.58 fF for four units when no instance carries m.

# Loop logic: d_cosim vector bit order

## 1. Failure

A smoke deck in ngspice with d_cosim and simulation="ivlng" listed the nodes of the wrapper vectors from bit 0 upwards. With the ports declared [26:0] and [31:0], band bit 4 and fine bit 6 after reset showed on the nodes for bits 27 and 20, and the first listed input node drove reg_we instead of fref.

## 2. Cause

d_cosim gives the first node of a vector to the leftmost bit of the Verilog port, whatever its index.

## 3. Fix

Both wrappers declare their ports ascending ([0:26], [0:31], [0:14], [0:8]) and copy them bit by bit, so din[0] is still fref and a deck lists its nodes from bit 0 upwards. The smoke deck then reads band 16 on the node of bit 4 and sees dco_en rise after two register writes. The wrapper testbench compares every output bit with the bare logic over 3000 cycles of random traffic.

# Phase detector: edge counter net name clash

## 1. Failure

The first edge_counter cycled through four states (14, 13, 30, 21) instead of counting, at tt and 1 GHz. Bit 1 toggled on every edge, and its qb node sat at 0.4 V while the clock was high.

## 2. Cause

The third-stage NMOS stack node of the flop for bit k was named c plus the bit number, which is also the name of the carry into bit k+1. The carry inverters were tied to the flop stacks, so the flops fought the logic.

## 3. Fix

The flop nodes are named by stage (top, first, second, mid, low, qb) with the bit number appended, and no logic net uses those names. The counter now counts exactly, with every step checked over 76 cycles at tt (1.0 GHz), ff_cold (1.3 GHz) and ss_hot (0.9 GHz).

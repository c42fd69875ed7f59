# Phase detector: flop symbol not found by the netlister

## 1. Failure

The edge counter was redrawn with its five TSPC flops as instances of one leaf, tspc_flop.sch, with its symbol tspc_flop.sym next to it. With the xschem command of the Makefile the counter did not netlist. xschem exited with status 10 and an empty log, and left a netlist in which every flop was the comment `* xbit0 - tspc_flop IS MISSING !!!!`. make stopped without a message, and a second `make netlists` took that netlist as up to date.

## 2. Cause

The kit's xschemrc sets the symbol search path to xschem's own libraries and the kit's folder. A symbol named without a path is looked for there and then in the working folder, which is the project root, never in the folder of the schematic that uses it.

## 3. Fix

The Makefile appends the project's xschem folder to the search path of every netlist. A failed or incomplete netlist is shown with its missing symbols and removed, so the next make tries again. The symbol is marked `spice_primitive`, so edge_counter.spice holds only the five instances, and the flop's subcircuit comes from tspc_flop.spice, a listed cell of the sign-off configuration. The flattened counter matches the previous one device by device (95 devices, the same sizes and nets), and the counter bench counts without a miss at every corner.

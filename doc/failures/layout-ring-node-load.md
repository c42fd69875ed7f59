# Layout: ring nodes of the drawn ring above the wire-load file

## 1. Failure

The extraction of dco_ring (`make layout` on commit bc6c320) puts 24.9 to 25.3 fF of wiring on each ring node, 4.6 to 4.9 fF of it to the other node of the same pair. spice/wires_dco.spice holds 17.9 fF to VSS and 0.8 fF to the partner. Coupling between the two nodes of a pair counts about twice in the differential swing, so a node of the drawn ring carries roughly 30 fF where the file carries about 19.5 fF. At ss_hot band 0, fine 127 loses about 1% for every 0.45 fF, which would take the 960.57 MHz of the dco bench far below 880 MHz. No simulation of the drawn ring has been made.

## 2. Cause

The two nodes of a stage leave it 1.79 um apart in metal4 and stay that close for 31.6 um, from the centre square over the stage to above the taps, where they also pass over the stage's cross-coupling tracks and their side-tap runs lie next to each other in metal3. Spreading the lines to 3.5 um from there to the banks took only 0.4 fF off the pair's coupling. The estimate of section 5 of doc/layout.md counted each route to VSS alone. The hops are also longer than the estimate (47.0 um against 22 um), because every arm stands 13 um off the centre so that the supply straps of neighbouring arms stay apart.

## 3. Status

Open. The side-tap runs of the two nodes can be placed apart, the lines can leave the stage clear of its cross-coupling tracks, and the supply straps can move inside the arm so that the arms come closer to the centre. The wire-load file must then take its ring values from this extraction and the dco bench must be run again.

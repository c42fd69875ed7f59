# Layout: ring nodes of the drawn ring above the wire-load file

## 1. Failure

The extraction of dco_ring (`make layout` on commit bc6c320) put 24.9 to 25.3 fF of wiring on each ring node, 4.6 to 4.9 fF of it to the other node of the same pair. spice/wires_dco.spice holds 17.9 fF to VSS and 0.8 fF to the partner. Coupling between the two nodes of a pair counts about twice in the differential swing, so a node of the drawn ring carried roughly 30 fF where the file carries about 19.5 fF. At ss_hot band 0, fine 127 loses about 1% for every 0.45 fF, which would take the 960.57 MHz of the dco bench far below 880 MHz. No simulation of the drawn ring has been made.

## 2. Cause

The two nodes of a stage left it 1.79 um apart in metal4 and stayed that close for 31.6 um, from the centre square over the stage to above the taps, where they also passed over the stage's cross-coupling tracks and their side-tap runs lay next to each other in metal3. The estimate of section 5 of doc/layout.md counted each route to VSS alone. The hops are also longer than the estimate (47.0 um against 22 um), because every arm stands 13 um off the centre so that the supply straps of neighbouring arms stay apart. The tap row between the stage and the banks sets the length of the lines to the banks, about 40 um a node.

## 3. Trials

Every figure below is the effective load (extracted load plus the coupling to the partner once more) printed by `make layout`, or by layout/check.tcl run on ring_arm alone in build/layout, on the commit named.

### 3.1 Lines spread above the taps

The lines ran 3.5 um apart from above the taps to the banks (commit bc6c320). The nodes carried 24.95 to 25.30 fF, 4.62 to 4.85 fF of it to the partner, or 29.6 to 30.2 fF effective. Spreading took only 0.4 fF off the pair's coupling. Replaced by 3.2.

### 3.2 Lines apart from the output stack

The outputs turn to x = +-4.05 um at the stage's via stack, so the pair runs 8.1 um apart down to the centre and up to the banks, which moved 2.3 um outwards so that the lines pass left of their first switch columns. The side taps stayed mirrored and their four runs lay on four levels 0.8 um apart. The arms stand 12.6 um off the centre and 2.0 um off their axis, the nearest that keeps the lines of the centre square and the straps of neighbouring arms apart with the wider line spacing, and the hop grew from 47.0 to 52.5 um. `make layout` on that drawing, never committed and the parent of a767298's runs, gave the nodes 22.55 to 23.58 fF, 3.26 to 3.33 fF to the partner, or 25.8 to 26.9 fF effective. In ring_arm alone the side-tap runs accounted for 1.4 fF of the pair's coupling. Replaced by 3.3.

### 3.3 Side taps unmirrored, long runs apart

With the side taps unmirrored each node has one short run (2.75 um) and one long run (13.25 um). Both short runs lie on one level, and the long runs lie 2 um and 4 um above it (commit a767298, figures of 2b6a323). The nodes carry 21.98 to 23.31 fF, 2.70 to 2.77 fF to the partner, or 24.7 to 26.1 fF effective. Kept.

| Node | Extracted (fF) | To the partner (fF) | Effective (fF) |
|---|---|---|---|
| p0, p2 | 21.98 | 2.70 | 24.68 |
| p1 | 22.94 | 2.76 | 25.70 |
| p3 | 22.32 | 2.77 | 25.10 |
| n0, n2 | 22.90 | 2.70 | 25.60 |
| n1 | 22.78 | 2.76 | 25.54 |
| n3 | 23.31 | 2.77 | 26.08 |

### 3.4 Arm without the side-tap runs

This is a measurement of ring_arm only, not a circuit, because the side taps are left unconnected. Without the runs outp carries 14.26 fF, 1.36 fF to outn, against 17.48 fF and 2.20 fF with them. The runs, their drops and the two side-tap inputs therefore cost 3.2 fF a node and 0.84 fF of the pair's coupling, about 4.9 fF of effective load. Without the middle tap's stubs as well, outp carries 13.45 fF and 1.29 fF to outn. Dropped.

### 3.5 Taps in a column between the lines

The three tap buffers stand in a column above the stage, between the two
node lines, each mirrored and reached by two stubs of 2.85 um, and the
banks flank the column with their straps at y = 41 um (commit 389b64a).
The taps' VDD, VSS and vbn run up the column in metal3, and the banks'
supplies cross it in metal2. The lines still rise to the top tap, 41.4 um
above the output stack, so the gain is the side runs and their drops.
At a tap pitch of 13.2 um the load resistors of one tap came 0.47 um
from the tap strip of the next (poly.9), so the pitch is 13.25 um. The
nodes carry 20.57 to 21.62 fF, 2.02 to 2.09 fF to the partner, or 22.6
to 23.7 fF effective, which is 2.1 to 2.4 fF less than in 3.3. Kept.

| Node | Extracted (fF) | To the partner (fF) | Effective (fF) |
|---|---|---|---|
| p0, p2 | 20.57 | 2.02 | 22.59 |
| p1 | 21.53 | 2.07 | 23.60 |
| p3 | 20.92 | 2.09 | 23.01 |
| n0 | 21.21 | 2.02 | 23.23 |
| n1 | 21.09 | 2.07 | 23.16 |
| n2 | 21.20 | 2.02 | 23.22 |
| n3 | 21.62 | 2.09 | 23.71 |

## 4. Status

Open. The drawn nodes carry 22.6 to 23.7 fF effective against 19.5 fF.
The column of section 3.5 removes about 2.1 fF of effective load, more
than the 1.5 fF that range_high_margin at ss_hot needs by the dco bench
run on the loads of 3.3, but less than the 3 fF that would leave room.
The lines to the top tap and the hops are now the largest parts. The
hops are set by the arms' supply straps at x = +-14 um, which keep every
arm 12.6 um off the centre, so straps that stop short of the centre
square would allow shorter hops. The wire-load file must take its ring
values from the kept extraction (18.6 to 19.5 fF to VSS and 2.0 to
2.1 fF between the nodes of a pair) and the dco bench must be run again
before range_high_margin at ss_hot can be judged.

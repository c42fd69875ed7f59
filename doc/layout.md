# Layout of the DCO core

The DCO core (dco_core) is drawn in Magic by one Tcl script,
layout/dco_core.tcl, from the kit's device procedures and hand wiring. The
script draws the leaf cells that load the ring (cml_stage, band_cell and
tap_buffer) and the unit of the fine DAC (dac_cell), places them into the
two large parts, dac_array (the 127 units of the fine DAC with its
mirrors) and dco_ring (the four stages with their banks and tap buffers),
and assembles both parts with the band code drivers, the supplies, the
bias lines and the tap outputs into dco_core. `make layout` draws every
cell into build/layout, checks each in Magic's full DRC, compares the leaf
cells and dco_core by netgen LVS against their netlists, extracts
capacitance only at the typical style and prints the wiring capacitance on
every port that touches a ring node or a tap, on the ring nodes and bias
lines of the two parts, and on the taps, bias lines and ring nodes of
dco_core. The oscillator's wire-load file, spice/wires_dco.spice, takes its
ring values from dco_ring. bias_gen is not drawn, so vbn and vbd are ports
of the core.

Every figure below comes from `make layout` on commit 8dbd041 unless its
section names another run. The cml_stage is that of commit 73f57de (load
1.6 kOhm, input pairs W 6, latches W 3, tails of 14 and 8 units).

## 1. Cells

The drawn cells are listed below with their size and the ports that carry
a ring node or a tap.

| Cell | Size (um) | Devices as drawn | Ring and tap ports |
|---|---|---|---|
| cml_stage | 21.2 x 20.9 | M1 to M4 one finger each, M5 14 and M7 1 fingers of W 2 L 1 in one row, M6 8 and M8 1 in another, R1 and R2 res_xhigh_po_0p69 | inp, inn, outp, outn |
| band_cell | 27.1 x 38.0 | 63 MIM units of 1 x 1 um, six PMOS switches (b4n two fingers, b5n four), six grounding NMOS, a metal4 access track for each bit | node |
| tap_buffer | 7.6 x 12.8 | M1, M2 one finger each, M3 five fingers, R1 and R2 res_xhigh_po_0p35 | inp, inn (ring), outp, outn (taps) |
| dac_cell | 3.0 pitch, 10.5 high | M1 upright, steering pair M2 and M3, inverter M4 and M5 | none |
| dac_array | 103.0 x 159.4 | 127 dac_cell in 13 rows, 24 PMOS and 6 NMOS mirror and keep-alive devices, two disable switches, VSS guard ring | none |
| ring_arm | 62.8 x 65.4 | one cml_stage, three tap_buffer, two band_cell | inp, inn, outp, outn |
| dco_ring | 159.0 x 159.0 | four ring_arm, VSS guard ring | p0 to p3, n0 to n3 |
| dco_core | 211.8 x 361.9 | dco_ring, dac_array, six band code inverters | tap0 to tap7, cka_p, cka_n, ckb_p, ckb_n |

A fifth cell, dac_cell_row, holds four units as a bit places them and is
drawn only for the abutment check of section 3.

## 2. How each cell is drawn

### 2.1 cml_stage

The ring nodes stay in a core 4.2 um wide at the top of the cell. The input
pair M1 and M2 sit side by side with their sources joined by a metal1 block
between them and their gate contacts below, where inp and inn are labelled.
The latch pair M4 and M3 sit beside them with their drains bridged in
metal1 to the pair's drains, which run straight up as outn and outp to the
load resistors R2 and R1. The cross-coupling takes two metal2 tracks 1 um
apart above the latch gates. The tail and latch current sources lie in two
rows below the core on their own VSS taps, so that no supply metal runs
beside a node. The tail reaches the pair in metal3 over the latch strap,
and vbn joins both rows at the first gate of the latch row. Every position
follows from the device sizes at the top of the section, so a resized
schematic is redrawn by changing those values.

### 2.2 band_cell

The node touches only a metal1 strap 4.2 um long and the drains of the PMOS
switches, which sit in two rows, one on either side of the strap (b4n and
b5n above, b0n to b3n below). A one-finger switch has its gate contact on
the far side and sends its drain to the strap in metal1. The two- and
four-finger switches of b4n and b5n have their node drains inside, as the
schematic has them, and reach the strap in metal2 from inside the 2.1 um
fingers (section 7). Away from the strap each bit's top plates leave the
switch in metal2, pass the grounding NMOS of that bit, and reach its MIM
units through a metal4 track. The tracks are ordered so that none crosses
another. The bottom plates of all units are one metal3 plane on each side,
tied to VSS at the far end, so no bottom-plate wiring exists and no top
plate is ever on the node while its bit is off.

Each gate is brought out for the assembly on a metal4 track between the
two VSS rails, where the cell holds no other metal4. A gate drops a via
stack about 3.5 um from the strap in the gap beside its switch column (b3n's at
the end of the row, along its grounding gate), and the six tracks run
0.7 um apart to the far end of the cell, 3.5 to 4.2 um above the strap
(b5n, b4n) and 3.1 to 5.2 um below it (b2n, b3n, b1n, b0n). The gate pins
are on these tracks at the far end. They add 0.05 fF to the node.

### 2.3 tap_buffer

The five-finger tail source lies on the VSS tap, the pair above it with
its sources joined between the devices, and the loads on top of the drains.
The gate contacts of the pair face the tail and carry inp and inn, 1 um
of metal1 each.

### 2.4 dac_cell and the abutment of a bit

One unit is 3 um wide. From the bottom it holds the VDD tap, the inverter
with one poly line through both devices, the VSS tap, the current source M1
turned upright and the steering pair. The steering pair has out at x = 0
and dump at x = 3, each on a diffusion that ends on the cell edge. The
units of a bit are placed in one row at a pitch of 3 um, every second one
mirrored about its vertical edge (Magic orientation h), so that each
neighbour pair shares one out or one dump drain. VDD, VSS, the vbd and bit
straps (metal3), the unit-node strap and the out and dump straps (metal2)
run to both edges and join by abutment. All 2^k units of bit k then share
their unit node, bit and bitn, so their five devices are in parallel, and
Magic's extraction with parallel merging keeps each bit as five devices
with M = 2^k. The bit, bitn and unit straps must break between two bits,
so each bit is its own row, and the rows meet only on out, dump, vbd and
the supplies. The unit node and bitn are ports of dac_cell for that
reason, and spice/dco_core.spice joins every unit of bit k to them by
name (f<k>n and unit<k>), so netgen reads an instance with m = 2^k as
one parallel group, as ngspice does
(doc/failures/layout-dac-instance-multiplier.md).

### 2.5 dac_array

Every bit except the LSB is split into two rows of 2^(k-1) units, placed
at equal distances above and below the single unit of bit 0, and every row
is centred on the array's vertical axis. The centroid of every bit is
therefore the centre of the array. The largest bits sit next to the centre
(bit 6 at one row pitch, bit 1 at six), and the row pitch is 10.8 um. The
two halves of a bit are joined on bit, bitn and the unit node by three
metal4 tracks right of its rows, where the straps of the rows are extended
beyond the last unit. The bit track runs on to the bottom edge as the input
(f0 to f6). Three metal4 trunks run up the array's axis and take out
(fine_sum), vbd and dump (fine_dump) from every row. The rows carry no
dummy units, so the two end units of every row see the array's edge.

The mirrors lie above the rows in one line of single-finger devices with
their gates on top. The 24 PMOS (W 6, L 0.35) of both sides are
interdigitated in the order sum, dump, dump, sum, and the three mirror
devices of each side sit at positions 4, 11 and 20 (sum) and 5, 13 and 17
(dump) of the 24, so that the centroids of the four groups lie within
0.23 of a device pitch of each other. The NMOS are ordered fine diode,
latch diode, keep-alive of fine_sum, keep-alive of fine_dump, latch diode,
fine diode, which puts both pairs of diodes on one centroid with the
keep-alive sources side by side between them. The two disable
switches sit at the left end. Every source and drain drops to one of six
metal2 buses below the line, and every gate rises to a gate track above
it. The fine_sum and fine_dump trunks land on their drain bus and on the
gate track of their PMOS group, which makes the diodes. vfine, vlatch, vbd
and en leave at the top edge in metal4. A p-tap guard ring on VSS
surrounds the array and the mirrors, and the VSS rails of the rows end on
it.

Magic's extraction with parallel merging gives the array as 45 devices:
five for each bit with M = 2^k and the ten devices of the mirrors, as R5-5
of the design review requires.

### 2.6 dco_ring

One arm (ring_arm) holds a stage, its three tap buffers and its two banks.
The stage sits at the arm's inner end with its sources towards the centre.
The outputs leave the stage's via stack at y = 10.5 um and turn at once to
x = +-4.05 um in metal4, so the two nodes of a pair run 8.1 um apart from
there down to the arm's edge and straight up to the top tap. The tap
buffers are stacked in a column between the two lines, each mirrored so
that its inputs face the stage's outputs, at a pitch of 13.25 um from
y = 21.4 um. Each tap is reached by two stubs of 2.85 um, and no node has
a run across the column. The pitch keeps the load resistors of one tap
0.48 um from the tap strip of the next (poly.9). The taps' VDD, VSS and
vbn run up the column in metal3 and join every tap on its rails. The two
banks flank the column with their straps at y = 41 um, n on the left and
p on the right, and each line reaches its strap by 2.55 um of metal4. The
banks' VDD taps and VSS rails are joined across the column in metal2 at
their inner ends. Below the banks, VDD of the column and the stage goes
to the arm's left strap and VSS to its right one.

dco_ring places the arm four times, turned clockwise by a quarter each, so
the ring runs N (stage 0), E, S and W. Every arm stands 12.6 um off the
centre and 2.0 um off its axis, which keeps every pair of parallel lines
in the centre square at least 0.8 um apart between centres and the supply
straps of neighbouring arms apart. There each node turns once, from its
stage's output line to the next stage's input line, and the crossing of
the ring is made by the hop from W to N. Each node's vertical part runs on
past its corner until every node has the length of the longest, 29.65 um
in the square. Every hop is then 52.5 um of line from the output stack of
one stage to the input via of the next, the turn to 4.05 um and the
run-on included. A p-tap guard ring on VSS surrounds the four arms. The
extraction of dco_ring gives each stage's input pair on the nodes of the
schematic (stage 0 on n3 and p3, stage k on p(k-1) and n(k-1)), each bank
on its node and each tap buffer on the nodes of its stage.

### 2.7 dco_core

dco_ring is placed at the origin and dac_array below it, its top edge
18 um below the ring's guard and its axis 54 um east of the ring's, so
that the south arm's taps pass west of it. Every corner of the ring,
between two arms, holds the far ends of two banks, whose access tracks
point into the corner. The tracks of the two banks meet per bit in six
nested L shapes in metal4, and each bend rises through a via to a metal3
track that runs out past the guard ring to the bit's own square of the
band bus. The bus is six metal2 squares around the guard, 0.7 um apart,
so the eight banks of every bit are joined through the four corners. The
six band code drivers are inverters of the schematic's sizes in one row
north of the supply rings, each input in metal2 up to the top edge and
each output in metal3 down to its square.

VSS is a metal4 ring 3.6 um wide and VDD a metal5 ring 3 um wide around
the bus. The kit gives no current rule for its metals. The estimate of
its maintainers for the kit's aluminium (0.65 mA/um on metal1 and
metal2, 1.5 mA/um on metal3 and metal4, 2.3 mA/um on metal5) gives the
rings 5.4 and 6.9 mA. The rings are sized for 5 mA. The dco bench gives
dco_core and bias_gen 6.3 to 6.4 mW at its three corners (README), about
3.5 mA at 1.8 V and below 4 mA at any supply from 1.6 V. The arms'
supplies enter through the corners. One arm's VSS strap and the next
arm's VDD strap both lie along a corner, and each is fed by a metal5 line 1.6 um wide
(3.7 mA) that climbs through the channel between the two banks to its
ring. The drivers' rails and the DAC array's VDD and VSS join the rings
by their own stacks.

The arms' vbn, vfine and vlatch end at their inner edges. Three metal1
squares in the centre of the ring, 10.3 to 11.9 um from the axis, join
them under the hops, and each arm's lines reach their squares by spurs of
at most 4.8 um in metal2 and metal3. vbn leaves the north arm's line in
metal4 and climbs the north-west channel in metal3 to the top edge. vfine
and vlatch leave the east arm's lines in metal4, cross to the south-east
channel, drop in metal3 past the bank joins and the rings, and reach the
DAC array's pins in metal4. The DAC array's other inputs at its top edge,
en and vbd, run east to the cell's edge in metal3 below them.

The outputs of the used tap buffers leave each arm up its tap column,
between the node lines and clear of the tap inputs. The top tap's outputs
run in metal2 0.77 um off the column's axis, the middle tap's in metal3
at 0.35 um and the bottom tap's in metal4 at 0.325 um. Above the column each
pair turns to metal3 and runs straight out to the cell's edge. The pair
that shared the column longest leaves outermost, 5.6 um apart (the bottom
tap's on the north arm, the only pair on the others), then the middle
tap's, 3.2 um apart, and the top tap's, 1 um apart. The south arm's pair
turns west above the DAC array, 3 um apart, to the west edge.

The ports of dco_core are labelled on its own metal as listed below.

| Port | Layer | Place |
|---|---|---|
| b0 to b5 | metal2 | top edge, west of the ring |
| vbn | metal3 | top edge, 34 um west of the ring's axis |
| tap0, tap4, cka_p, cka_n, ckb_p, ckb_n | metal3 | top edge, at the north arm's column |
| tap1, tap5 | metal3 | east edge |
| tap2, tap6 | metal3 | west edge, above the DAC array |
| tap3, tap7 | metal3 | west edge |
| en, vbd | metal3 | east edge, above the DAC array |
| f0 to f6 | metal4 | bottom edge, on the DAC array's pins |
| VDD | metal5 | VDD ring |
| VSS | metal4 | VSS ring |

## 3. DRC and LVS

The checks of `make layout` gave the results below. DRC is Magic's style
drc(full) on the whole cell with its kit devices. LVS is netgen with the
kit's setup on a flattened extraction, which compares sizes within 1%
after parallel devices are merged.

| Cell | DRC errors | LVS | Devices, layout to schematic |
|---|---|---|---|
| tap_buffer | 0 | match | 7 MOSFET fingers and 2 resistors to 3 MOSFETs and 2 resistors |
| dac_cell | 0 | match | 5 to 5, eight pins with bitn and unit |
| cml_stage | 0 | match | 28 MOSFET fingers and 2 resistors to 8 MOSFETs and 2 resistors |
| band_cell | 0 | match | 63 MIM units, 10 PMOS fingers and 6 NMOS to 6, 6 and 6 |
| dac_cell_row | 0 | not compared | four abutted units extract as five devices with M = 4 |
| dac_array | 0 | not compared | 45 devices, M = 2^k for the five devices of bit k |
| ring_arm | 0 | not compared | |
| dco_ring | 0 | not compared | 700 devices after merging |
| dco_core | 0 | match | 1,539 devices to 1,507, 301 on both sides after merging, 142 nets |

dac_array and dco_ring have no schematic of their own and are compared as
parts of dco_core. Its reference is spice/dco_core.spice with the xschem
netlists of its four cells and spice/wires_dco.spice, which
layout/dco_core_lvs.tcl reads into one netlist. The xwires instance holds
the benches' wire capacitors, which are not drawn, and is left out by
netgen itself. layout/dco_core_setup.tcl sources the kit's setup and adds
`ignore class "-circuit2 wires_dco"`, so that every instance of wires_dco
is removed from the reference before the comparison. Without that line
the same run fails on the unmatched wires_dco instance. netgen then
flattens the cells of the reference, merges parallel devices on both
sides and matches every port by name. The 24 symmetries it resolves are
those of the interchangeable tap buffers of a stage. `make layout` fails
unless the result is a unique match.

## 4. Extracted loads

The loads are the capacitors of Magic's extraction at the typical style
(ngspice()) on each port, to every other net, with coupling counted whole.
Junctions and gate capacitance stay in the device models. Every drain on a
ring port is drawn with the schematic's area and perimeter, except the
node drains of the b4n and b5n switches. Their shared drain is 0.33 um wide
where the schematic's formula takes 0.29 um, which adds 0.25 um^2 and
0.25 um of PMOS junction to the node, 0.2 fF at the kit's zero-bias cjs and
cjsws at tt. The column of the partner gives the part that couples to the
other node of the same pair.

| Cell | Port | Wiring (fF) | To the partner (fF) | Largest parts |
|---|---|---|---|---|
| cml_stage | outp | 3.40 | 0.71 | VSS 1.03 (load heads, cross-coupling tracks), tail 0.81 and latch 0.57 (drain to source contacts of M2 and M3) |
| cml_stage | outn | 3.45 | 0.71 | as outp |
| cml_stage | inp, inn | 0.52 | 0.02 | tail 0.16, outn 0.15, VSS 0.12 |
| band_cell | node | 4.92 (+0.2 junction) | | top plates 3.29 (drain to source contacts of the switches, about 0.2 fF per um of width), VDD 0.64 (n-well under the strap), gates 0.79 |
| tap_buffer | inp, inn | 0.39 | 0.03 | VSS 0.17, vbn 0.07, outn 0.07 |
| tap_buffer | outp, outn | 1.35 | 0.17 | VSS 0.66 (load heads), tail 0.43 |

One ring node carries the output of its stage, the input of the next
stage, its bank and three tap buffers, so the cells put 10.3 fF on each
ring node, 0.8 fF of it to the partner. The largest single
part is the coupling between the source and drain contacts of the bank's
switches, which grows with their 16.7 um of total width whether a bit is
on or off. Shorter contacts on the top-plate side would lower it at the
cost of switch resistance, which the bank sets per unit, so the drawing
keeps the kit's full contacts.

The unit of the fine DAC puts the loads below on its ports, per unit in the
abutted row of four.

| Port | Per unit (fF) |
|---|---|
| out | 0.81 |
| dump | 0.61 |
| vbd | 2.51 |
| bit | 1.99 |

With 127 units that is about 100 fF on fine_sum, 80 fF on fine_dump and
320 fF on vbd before the array's own routing, against the 5 fF estimates
still in the wire-load file.

The two drawn parts put the loads below on their nets, beside the values
of spice/wires_dco.spice. A ring node's figure holds
everything on the node in dco_ring: the cells, the hop and the lines to
the banks and taps. The effective load counts the coupling to the partner
twice, as the differential swing sees it, and the file's effective load
is 19.5 fF.

| Net | Extracted (fF) | To the partner (fF) | Effective (fF) | wires_dco (fF) |
|---|---|---|---|---|
| p0 | 20.62 | 2.02 | 22.64 | 18.55 to VSS and 2.02 to the partner |
| p1 | 21.58 | 2.07 | 23.65 | 19.46 and 2.07 |
| p2 | 20.62 | 2.02 | 22.64 | 18.55 and 2.02 |
| p3 | 20.97 | 2.09 | 23.06 | 18.83 and 2.09 |
| n0 | 21.26 | 2.02 | 23.28 | 19.19 and 2.02 |
| n1 | 21.14 | 2.07 | 23.21 | 19.02 and 2.07 |
| n2 | 21.25 | 2.02 | 23.27 | 19.18 and 2.02 |
| n3 | 21.68 | 2.09 | 23.77 | 19.53 and 2.09 |
| vbd | 359.78 | | | 360 |
| fine_sum | 162.56 | | | 163 |
| fine_dump | 148.53 | | | 149 |
| vfine | 23.35 (DAC side only) | | | 28 |
| vlatch | 24.21 (DAC side only) | | | 29 |

The ring nodes carry 22.6 to 23.8 fF of effective load. The wire-load
file holds the figures of commit 389b64a, which differ from these by at
most 0.06 fF, the bank's access tracks of section 2.2. The
column of taps took 2.1 to 2.4 fF of effective load off every node
against the row of taps with side runs. The n nodes carry up to 0.64 fF
more than the p nodes of the same stage (n0 against p0), most of it in
the centre square, where each node couples to the lines of the other
stages. The bias lines carry the gates' wiring of all 127 units.

### 4.1 Loads of the assembled core

The extraction of dco_core gives the loads below. A tap's figure holds
the tap buffer's own output wiring and its run to the edge of the core. A
ring node's figure holds everything on the node in dco_core, which adds
to the figure of dco_ring the tap outputs that pass it in the column and
the bias squares under the hops.

| Net | dco_core (fF) | wires_dco (fF) |
|---|---|---|
| tap0, tap4 | 7.48, 7.54 | 2.4 |
| cka_p, cka_n | 10.65, 10.74 | 2.4 |
| ckb_p, ckb_n | 11.53, 11.54 | 2.4 |
| tap1, tap5 | 5.66, 5.71 | 2.4 |
| tap2, tap6 | 14.20, 14.30 | 2.4 |
| tap3, tap7 | 5.66, 5.71 | 2.4 |
| vbn | 162.43 | 5 |
| vbd | 367.79 | 360 |
| vfine | 71.23 | 28 |
| vlatch | 71.60 | 29 |

The ring nodes in dco_core are listed below beside those of dco_ring.

| Node | dco_core (fF) | To the partner (fF) | Effective (fF) | dco_ring effective (fF) |
|---|---|---|---|---|
| p0 | 20.91 | 1.70 | 22.61 | 22.64 |
| p1 | 21.65 | 2.07 | 23.72 | 23.65 |
| p2 | 20.73 | 2.02 | 22.75 | 22.64 |
| p3 | 21.04 | 2.09 | 23.13 | 23.06 |
| n0 | 21.52 | 1.70 | 23.22 | 23.28 |
| n1 | 21.22 | 2.07 | 23.29 | 23.21 |
| n2 | 21.34 | 2.02 | 23.36 | 23.27 |
| n3 | 21.75 | 2.09 | 23.84 | 23.77 |

The assembly moves no ring node's effective load by more than 0.11 fF.
On p0 and n0 the outputs of the two lower taps of the north arm, which
run up the column between the pair's lines, take 0.32 fF of the pair's
coupling and add it to VSS and the taps. The taps carry 2.4 to 6.0 times
the 2.4 fF of the wire-load file. Their runs to the edges are about 37 um
(east and west arms, top tap of the north arm) to 135 um (south arm) of
metal3, and the two outputs of a buffer run side by side for part of the
way, so 15% to 33% of each figure is the coupling between them. vbn
carries 34 fF in each arm (the rails of its three taps and its stage's
sources) and its run to the top edge. vbd adds its 53 um run to the
east edge to the DAC side's 360 fF. vfine and vlatch carry the DAC
side's 23 fF and 24 fF, the centre squares and a run of about 150 um to
the DAC array (doc/failures/layout-core-wire-loads.md).

## 5. Floorplan and routing estimate

The routes between the cells were first estimated from the floorplan
sketch below, which the drawn dco_ring and dco_core have since replaced
(sections 2.6 and 2.7).
The four stages form a 2 x 2 block with their cores facing its centre
(stage 0 top left, 1 top right, 2 bottom right, 3 bottom left), so that
every hop of the ring is short. Each stage has its three tap buffers in a
row on its outer side and its two banks above or below the block, with
their switch rows facing it.

```
 +----------+----------+----------+----------+
 | band p0  | band n0  | band p1  | band n1  |   27 x 38 um each
 +------+---+-----+----+----+-----+---+------+
 | taps 0   | stage 0  | stage 1  |   taps 1 |   taps 22.8 x 12.8 um
 | taps 3   | stage 3  | stage 2  |   taps 2 |   stages 21.2 x 20.9 um
 +------+---+-----+----+----+-----+---+------+
 | band p3  | band n3  | band p2  | band n2  |
 +----------+----------+----------+----------+
              about 108 x 116 um
```

The segments of one ring node and of one tap output are listed below. They
run in metal3, 0.3 um wide, with the two nodes of a pair at least 1 um
apart. The kit's Magic tech file gives metal3 12.37 aF/um^2 and 40.99 aF/um
on each edge to the substrate and 86.19 aF/um^2 to metal2. That is 86 aF/um
for a track over the field and about 0.1 fF/um with half its length over
lower metal, the figure used here.

| Route | Length (um) | Capacitance (fF) |
|---|---|---|
| stage output to the next stage's input, every hop made as long as the longest | 22 | 2.2 |
| stage output along its three tap buffers | 30 | 3.0 |
| stage output to the strap of its bank | 30 | 3.0 |
| seven via stacks from metal1 to metal3, 0.5 um each | 3.5 | 0.35 |
| ring node in all | 85.5 | 8.6 |
| tap buffer output to the samplers' edge of the core, with one via stack | 10.5 | 1.05 |

The routing alone is about as large as the cells' own wiring. The bank
feed and the tap bus are the long parts, so an assembly that brings the
banks' switch rows and the tap buffers to the stage cores saves most.

## 6. Wire-load file

spice/wires_dco.spice holds the values below. Each line names its source
in a comment. The ring nodes and the DAC's bias lines come from the drawn
dco_ring and dac_array, the rest from the leaf cells and estimates.

| Net | Value | Made of |
|---|---|---|
| p0 to p3 to VSS | 18.55 to 19.46 fF | dco_ring (389b64a), extracted less the part to the partner |
| n0 to n3 to VSS | 19.02 to 19.53 fF | dco_ring (389b64a), as above |
| each pair, p to n | 2.02 to 2.09 fF | dco_ring (389b64a) |
| tap0 to tap7, cka_p to ckb_n | 2.4 fF | tap_buffer 1.35 fF, route 1.05 fF estimated before the core was assembled |
| dummy outputs | 1.35 fF | tap_buffer |
| vbd, fine_sum, fine_dump | 360, 163, 149 fF | dac_array (49ec680) |
| vfine, vlatch | 28, 29 fF | dac_array 23.4 and 24.2 fF, 5 fF estimated for the link to the ring |
| vbn | 5 fF | estimate made before the core was assembled |

The assembled core puts far more on the taps, vbn, vfine and vlatch than
these rows hold (section 4.1), and the file has not taken those figures
yet (section 8).

With the coupling to the partner counted twice, a ring node carries
22.6 to 23.7 fF, against 19.5 fF in the earlier file (17.9 fF to VSS and
0.8 fF to the partner). The dco bench with these values
(`signoff sim signoff/vintap.toml dco --corner CORNER` on the tree of
commit a332ee2, about 5 CPU-minutes a corner) meets every row at every
corner, as listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0 at fine 127 (MHz), range_high_margin at least 880 | 1049.1 | 902.0 | 1242.3 |
| band 63 at fine 0 (MHz), range_low_margin at most 360 | 234.57 | 180.69 | 320.97 |
| band 0 at fine 64 (MHz) | 1008.6 | 873.35 | 1188.2 |
| fine LSB (MHz) | 0.589 | 0.453 | 0.660 |
| smallest band overlap (%) | 72.6 | 47.7 | 119.4 |
| band order errors | 0 | 0 | 0 |

The same bench at ss_hot with the ring of commit 49ec680 (22.0 to 23.3 fF
a node, 2.70 to 2.77 fF to the partner) put band 0 at fine 127 at
875.11 MHz, below the margin row, which the tap column of 389b64a mended
(doc/failures/layout-ring-node-load.md).

### 6.1 Earlier values

The first drawing of cml_stage (load 2.1 kOhm, pairs W 5, latches W 2.5,
tails of 11 and 6 units, main's 803a83a) put 3.09 and 3.14 fF on outp and
outn and 0.47 fF on each input, which made 17.4 and 17.5 fF a ring node.
The dco bench was run with those values at every corner
(`signoff sim signoff/vintap.toml dco --corner CORNER` on commit 634d7d9
for ss_hot and 9a79f10 for ff_cold and tt, which hold the same circuit
and wire loads, about 7 minutes a corner). The table below gives its
figures beside those of main's commit 803a83a, which had the earlier
values and no tt run.

| Figure | ss_hot, 4 fF | ss_hot, drawn | tt, drawn | ff_cold, 4 fF | ff_cold, drawn |
|---|---|---|---|---|---|
| band 0 at fine 127 (MHz) | 1093.4 | 815.27 | 962.02 | 1567.9 | 1131 |
| band 63 at fine 0 (MHz) | 144.0 | 136.09 | 177.92 | 263.4 | 243.46 |
| band 0 at fine 64 (MHz) | | 775.97 | 902.5 | | 1051.5 |
| fine LSB (MHz) | | 0.609 | 0.886 | | 1.054 |
| band order errors | 0 | 0 | 0 | 0 | 0 |

Under the drawn loads the top of the ring falls by 25% at ss_hot and 28%
at ff_cold. Every row of the bench is met except range_high_margin at
ss_hot (815.27 MHz against at least 880 MHz), so the ring keeps its
800 MHz there with 2% to spare, not the 10% that the margin row asks for.

The ring was then resized on main (doc/failures/dco-top-plate-switches.md)
and cml_stage redrawn, which gives the 17.9 fF of the table above. With
them the dco bench at ss_hot (`signoff sim` on commit d88e7e4, about 7
minutes) put band 0 at fine 127 at 960.9 MHz and band 63 at fine 0 at
182.61 MHz, so range_high_margin is met there, but it counted one band
order error at band 56, the first band of a run. The bench then took the
first point of a run after the bias had settled
(doc/failures/bench-dco-first-point.md), and on commit 87eaa78 it met every
row at every corner with 17.9 fF: band 0 at fine 127 ran at 960.57 MHz at
ss_hot, 1125.7 MHz at tt and 1322.5 MHz at ff_cold, with no band order
error (doc/failures/dco-top-plate-switches.md section 3).

## 7. Traps of the kit's procedures

The facts below were found while drawing and cost time.

| Procedure | Behaviour | How the script handles it |
|---|---|---|
| sky130_fd_pr__cap_mim_m3_1 | its check clamps W and L to 2 um (wmin, lmin 2.00), although capm.1 allows 1 um; magic::gencell_makecell skips the check and draws 1 x 1 | the bank draws its 1 x 1 units by hand on one shared metal3 plane, which also saves the bottom-plate wiring |
| MOSFETs, topc or botc 0 | the cell is centred on its bounding box, so a gate contact on one side moves the channel off the origin, by 0.155 um on an NMOS and 0.18 um on a 0.42 um PMOS | every device is placed by the bounding box of its channel, looked up in the drawn cell |
| MOSFETs, nf > 1 at L below 0.26 um (min_allc) | gate contacts are interleaved on both ends whatever topc and botc ask, the finger pitch becomes 0.48 um and a shared drain 0.33 um wide | node connections leave from inside the fingers in metal2 (doc/failures/layout-interleaved-gate-contacts.md); the extra drain area is counted in section 4 |
| MOSFETs, w | w is the width of one finger, while a schematic's W with nf is the total | the script passes W / nf |
| MOSFETs, W = 0.525 | drawn and extracted as 0.53, because half of 0.525 um is off the 5 nm grid of a device centred at the origin; netgen passes it at 0.95%, just inside its 1% | none; the b1n switch of the schematic would be exact at 0.52 or 0.53 |
| res_xhigh_po | each head is 2.1 um of metal1 over a 2.16 um poly contact, fixed by licon.1c; the body is drawn L - 0.16 between them and extracted as L | the output head sits on the node and is counted in section 4 |
| Magic's own commands | a script procedure that takes the name of a Magic command (snap was tried) replaces it for the kit's device procedures too, which then draw their devices wrongly without an error | the script's procedures use names that Magic does not have |
| vias 0.7 um apart on a diagonal | the kit's via pads of 0.5 um on the nested bends of the bank joins are 0.28 um apart at their corners, below met3.2 and met4.2 | the bends take vias with the least metal the rules allow, 0.34 to 0.38 um |

Two facts of the tools belong here too. `ext2spice lvs` turns the netlist
hierarchy back on, so every extraction runs on a flattened copy of the
cell. Magic in batch ends with status 0 after a Tcl error, and netgen
reports property mismatches after "Circuits match uniquely", so
layout/report.py judges the files that each step leaves and fails on any
that is missing or unread.

## 8. Open items

The items below remain open on the drawn core.

| Item | State |
|---|---|
| ring-node load | 22.6 to 23.7 fF effective, now in the wire-load file (section 6); a shorter hop would leave more room at ss_hot (doc/failures/layout-ring-node-load.md) |
| tap and bias loads | dco_core puts 5.7 to 14.3 fF on the taps, 162 fF on vbn and 71 to 72 fF on vfine and vlatch, against 2.4, 5, 28 and 29 fF in spice/wires_dco.spice; the file and the benches have not taken them (doc/failures/layout-core-wire-loads.md) |
| arm supply straps | metal2 0.8 um wide in ring_arm, 0.52 mA at the estimate of section 2.7, below an arm's share of the core's 3.5 mA (doc/failures/layout-arm-supply-straps.md) |
| extracted core in simulation | no bench runs the extraction of dco_core; R5-2 of the design review asks for it in a configuration of kind analog |
| bias inputs | vbn and vbd are ports of the core until bias_gen is drawn |
| tap outputs | at three edges (north, east and west); a sampler row on one side would lengthen the east, west and south runs |

The picture doc/plots/dco_core-layout.png shows dco_core, the ring above
and the DAC array below to the east. It was made by `make layout-plot` on
commit 8dbd041.

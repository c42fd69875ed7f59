# Layout: tap and bias loads of the assembled core above the wire-load file

## 1. Failure

The extraction of dco_core (`make layout` on commit 8dbd041) puts 5.66 to 14.30 fF of wiring on the twelve tap and clock outputs, 162.43 fF on vbn, 71.23 fF on vfine and 71.60 fF on vlatch. spice/wires_dco.spice, which every bench uses, holds 2.4 fF on each output, 5 fF on vbn, 28 fF on vfine and 29 fF on vlatch. The ring nodes of dco_core stay within 0.11 fF of the effective loads of dco_ring, which the file holds.

## 2. Cause

The file's figures were estimates made before the core was assembled: the tap buffer's own 1.35 fF and 10 um of route for an output, and 5 fF for each link from the DAC array to the ring. In the drawn core every output runs from its buffer to an edge of the core, about 37 um for the east and west arms and the top tap of the north arm and about 135 um for the south arm, whose outputs pass the DAC array to the west edge. The two outputs of a buffer run side by side for part of the way, and their coupling is 15% to 33% of each figure. vbn joins the rails of twelve tap buffers and the sources of four stages (34 fF an arm) through the centre of the ring and runs 88 um to the top edge. vfine and vlatch join the four arms in the centre and run about 150 um through the south-east channel to the DAC array.

## 3. Status

Open. The wire-load file and the benches have not taken these figures, and no bench has been run with them. The taps' load bears on the tap buffers' edges at the samplers. The larger load on vfine and vlatch slows the settling of the DAC's steps, which the step test of R5-4 in the design review measures. Shorter runs need the samplers' place to be known, so that the outputs can end on one side of the core.

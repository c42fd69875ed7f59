# Layout: supply straps of the ring arms below the current estimate

## 1. Failure

Each ring_arm takes VDD and VSS on a metal2 strap 0.8 um wide beside its stage. The kit gives no current rule for its metals, and its maintainers' estimate for its aluminium allows 0.65 mA/um on metal2, so a strap carries 0.52 mA. The dco bench gives dco_core and bias_gen 6.3 to 6.4 mW, about 3.5 mA at 1.8 V, and an arm's stage and three tap buffers draw more than 0.52 mA of it if the four arms take most of it about evenly. The share of one arm has not been measured.

## 2. Cause

ring_arm was drawn for its ring-node loads before the supply plan of the core, and its straps were sized for DRC only. dco_core feeds each strap at one point from its metal5 supply line (section 2.7 of doc/layout.md), so the strap's whole current passes through its metal2. The tap rails of cml_stage and tap_buffer, which take the current from the strap to the devices, are metal1 0.29 um wide, 0.19 mA at the same estimate.

## 3. Status

Open. The straps can be doubled in metal3 and metal4 over their metal2, or fed at both ends, without moving the ring's lines, and the cells' rails can be widened or doubled in metal2, but every change to ring_arm must keep the extracted loads of the ring nodes of dco_ring within 0.2 fF of their present figures. The arm's supply current at every corner should be read from the dco bench first.

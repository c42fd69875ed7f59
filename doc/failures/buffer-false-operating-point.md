# Clock buffer bench: false operating point of the ring

## 1. Failure

At ff_cold, mismatch samples 2 and 3 stopped in the band search with no crossing of cka_p minus cka_n. The ring gave one short burst after the enable rose and then stood still.

## 2. Cause

The operating point at time zero, with the enable low, put every p node of the ring between -2.2 V and -2.4 V and every n node at the supply. The transient started from that state and the ring never left it. A supply ramp from zero was tried in its place, and the transient stopped with a time step too small at 20 ps.

## 3. Fix

The bench sets a .nodeset of the supply on the eight ring nodes of dco_core. The enable is low at time zero, so the supply is where those nodes must be, and the operating point solver is only steered, not forced. Both samples then run and give 50.3% and 52.5% duty cycle. The same trap can reach every deck that starts dco_core from an operating point.

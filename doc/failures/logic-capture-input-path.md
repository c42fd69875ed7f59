# Loop logic: phase decode in the half-period input path

## 1. Failure

The first cut of vintap_capture decoded the sampler code, chose the integer candidate and registered rv on the FREF falling edge. The samplers are valid 3 ns after the rising edge, so that logic had 2 ns less setup. A rough timing estimate (Yosys with the Kogge-Stone adder map and the speed script of the flow, sky130_fd_sc_hd at ss_100C_1v60, no placement) put the path at about 17 ns, a slack of -15 ns.

## 2. Cause

The window search for bubbled codes, the 9-bit distances to the prediction and the candidate choice were placed between the input pins and the first register. No sizing can bring that depth into 2 ns.

## 3. Fix

The capture now registers the raw code and count on the falling edge, and the decode and candidate choice run in the following full period ahead of the detector and filter. The code is still registered one period after the capture, so the latency stays at 1.5 reference periods. The input path now has +1.6 ns of slack in the same estimate. The nearest-candidate rule was rewritten as two constant compares on one 9-bit difference, and the filter sums were rewritten as single adder trees. The register-to-register path remains long (section 4).

## 4. Open point

In the same estimate the path from the capture registers through decode, detector and filter to the fine code was about 27.5 ns against 10 ns (about 11 ns in decode and candidate choice, 16 ns in the filter). logic-timing-datapath.md describes the datapath that replaced it.

# Loop logic: capture-to-code path far beyond one period

## 1. Failure

Synthesised with Yosys and mapped by ABC on the ss_100C_1v60 Liberty, the first loop RTL gave 4,933 cells, and OpenSTA with a 5% derate put the path from the capture registers to the fine code at about 46 ns against the 10 ns period, a slack of -36.8 ns.

## 2. Cause

Every coefficient was three signed power-of-two terms chosen by programmable barrel shifters, and the proportional and integral terms met the level in a seven-operand 33-bit sum. That sum sat behind the sampler decode, the count choice and the 9-bit detector subtraction in the same period.

A second cause showed up while the datapath was rebuilt. ABC times combinational logic alone, so a 10 ns target leaves out the register clock-to-output and setup, the derate and any margin. It then trades slack on every path up to its own 10 ns for area, so OpenSTA at ss_100C_1v60 reads 1 to 2 ns less slack than the RTL allows.

## 3. Fix

The datapath was rebuilt so that no adder waits for the capture. Because the reference fraction is odd and every sampled phase even, phi_E is always odd, and clipped to 31/16 UI it takes 32 values. The filter forms the code for all 32 from registers and the capture only selects one:

- The four coefficients are NUM / gain_count from serial dividers, held as short words (A in 2^-8 codes, R and the handover word in 2^-12 codes).
- Four bases, floor(V / 16) + 16 A p_high for p_high = 0, 1, -2 and -1, and the odd multiples of A for the fraction of p are registered a cycle ahead. The bases are held to 16 bits, which leaves every code unchanged, so each of the 32 codes is one 17-bit sum of a base and a multiple.
- The integer part of phi_E and the count choice are formed for each of the eight sampler edges from registers, and the edge found in the code picks one.
- H p of the sample is kept as two registered rows and added to the integrator in the next cycle, so the integrator reaches the code two cycles after its sample (INTEGRATOR_DELAY = 2). The gains were refitted for that loop.
- The gear shift, the loss of lock and the sequencer decisions act a cycle after the samples that cause them, and the register bus is registered before it is decoded.

The timing script maps with `abc -D 7000` and `-constr`, so ABC's target covers the register overhead, the derate and the margin. With the final RTL, `-D 10000` reads -0.86 ns at ss_100C_1v60 against +0.56 ns.

The `make timing` run on the final RTL gave the figures below (unplaced, ideal clock, 5% derate).

| Figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| Setup slack | +0.56 ns | +1.92 ns |
| Hold slack | +0.56 ns | +0.17 ns |
| Cells | 11,034 | |

The logic closes with +0.56 ns, short of the 1 ns kept for placement and the clock tree. The worst paths end at the bases, the integrator and the fine code, which ABC maps to within a few tenths of a nanosecond of each other.

## 4. Margin for placement

A later pass aimed at the 1 ns kept for placement and the clock tree. ABC reported 7177 ps as its best mapped delay for any target below it, so the logic depth had to come down. The changes keep every output and every register that the model mirrors cycle for cycle:

- ABC no longer picks the kit's lpflow and probe cells, which the kit flow excludes as well (+0.56 to +0.67 ns).
- The base steps of the next gear are registered, with their negation taken from the divided coefficients, so the gear multiplexer and a 24-bit negation leave the base adder.
- The bases keep 16 bits and two flags for the rails, formed from the top five bits of the two rows for either carry into them, in place of a saturating compare after the full sum.
- The handover multiples are a chain of one adder each, which settles within ten cycles of a division.
- The count choice is applied last: the integer part, above and below, the reference at alignment and the next prediction are formed for both candidates and then picked.
- The gain words and their bounds use the carry-save and prefix functions of the package in place of plain subtractions, which ABC had mapped to a ripple chain.

The RTL tests (seven testbenches), the Python tests and the logic bench (29 cases, no failure) pass on the result. `make timing` then gives +0.876 ns of setup slack at ss_100C_1v60 with 11,307 cells, and the worst path runs from the count register through the count choice to the integral row. Versions of the same logic that differ only in declarations read between +0.74 and +1.27 ns, because ABC relaxes every path up to its own worst delay. The margin of 1 ns is therefore not held.

## 5. Sigma-delta on the fine code

The first-order sigma-delta on the fine code's fraction (DITHER_BITS = 4, rtl/vintap_filter.sv) adds a carry c[k] to the code, taken from S[k-1] + f[k-1]. Its first build formed the carry from the S and f registers in the cycle of its use and added it to each of the 35 candidate codes before the capture picks one. `make timing` on that build (commit 2b6f8cd) gave -0.050 ns of setup slack at ss_100C_1v60. The worst path ran from the capture's prediction register to the reference register and does not pass through the stage, so the loss came from ABC's mapping of the larger cone.

Every structure below was built on a copy of commit 2b6f8cd that differs only in the stage, and timed by `make timing`. The register and fine-code columns come from OpenSTA on the same netlist and constraints, with the report limited to register-to-register paths and to paths that end at the fine register. Hold slack at ff_n40C_1v95 was +0.018 ns in every case, on the rising-edge registers of the band trials.

| Structure of the carry | Worst setup (ns) | Register paths (ns) | Fine register (ns) | Cells |
|---|---|---|---|---|
| no stage (commit 08a6751) | +0.158 | +0.328 | +0.858 | 11,595 |
| formed in its cycle, added to every candidate | -0.050 | -0.050 | +0.239 | 12,647 |
| formed in its cycle, added to the four bases | -0.341 | +0.496 | +0.763 | 12,316 |
| as above, increment written on the upper base bits | -0.235 | -0.235 | +0.077 | 12,173 |
| formed in its cycle, code and code + 1 selected apart and picked after the segment select | -0.543 | -0.543 | -0.543 | 13,425 |
| registered on the rising edge, added to every candidate | -1.917 | -1.917 | -1.917 | 12,616 |
| registered on the rising edge, picked after the segment select | +0.011 | +0.011 | +0.059 | 13,350 |
| registered a cycle ahead, picked after the segment select | +0.125 | +0.125 | +0.125 | 13,372 |
| registered a cycle ahead, added to the four bases | +0.158 | +0.220 | +0.220 | 12,351 |
| registered a cycle ahead, added to every candidate (kept) | +0.158 | +0.240 | +0.289 | 12,777 |

The base case with -0.341 ns failed on a detector input, where ABC mapped the capture's hold multiplexer to a single mux2_1 of 0.64 ns in place of two NAND gates. That path holds no logic of the stage.

The kept structure registers c[k + 1] together with S[k] and f[k], from S[k] and the selected f[k], so the carry leaves a flop at the start of the cycle in which it is used. The carry register's own input takes the 4-bit fraction through the same select as the code and a 4-bit sum, with +0.596 ns. The worst setup path is again a detector input at +0.158 ns, as before the stage. The register paths lose 0.09 ns (count_held to rv_start, +0.240 ns), and the fine register loses 0.57 ns (from base[1] through a candidate's increment, +0.289 ns). Power at tt with the activity of the cold start at N = 8 rose from 2.121 to 2.421 mW. The RTL tests, the Python tests and the logic bench (30 cases, no failure) pass on it. The margin of 1 ns for placement is further away than before, and the remark of section 4 on ABC's spread applies to these figures as well.

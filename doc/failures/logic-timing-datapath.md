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

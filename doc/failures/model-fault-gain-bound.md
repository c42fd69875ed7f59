# Model: the gain bound let a fourfold fine gain through

## 1. Failure

With the fine mirrors at 6:1 the planted fault dac_unit_length (the DAC unit drawn at L 1 instead of 4) no longer moved a model row. The patched model bench at tt (`signoff sim` on a patched copy of the working tree after commit 5cfc1bf) measured gain counts of 116 to 215 over N = 4 to 8, all inside the bound of 240, so calibration succeeded, the coefficients normalised the fourfold gain away and cold start stayed at 2.31 to 3.44 us. In the CI run of commit 7d2839c, with the earlier mirrors, the same fault ended in an error of the ring noise staircase at ss_hot (slopes 35% apart for the two signs on vfine), which is no catch either.

## 2. Cause

GAIN_COUNT_MAX had been set when the fine LSB was larger. The clean design now measures gain counts of 32 to 82 over every corner and word, so the bound sat three times above the largest count a correct DCO gives.

## 3. Fix

GAIN_COUNT_MAX is 160, twice the largest count of the design, so calibration refuses a gain that no corner gives. With it the patched bench at tt ends three of the five cold starts in FAIL, and cold_start stands at 20 us (`signoff sim` of the model bench at tt on the same patched copy). The filter testbench's high-gain case runs at the bound itself instead of at 200.

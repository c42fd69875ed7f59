# Loop logic: preset start in tracking runs the acquisition gear

## 1. Failure

In the logic bench case preset_track (N = 8, band 5, fine 53 and gain_count 93 preset from the nominal band table, with preset_mode, start_track and oscillator_on set) the gear output read 1 for one reference period after the enable and 0 from then on, while STATUS read TRACK. The loop stayed in the acquisition gear, which the filter leaves only by its own shift after GEAR_CYCLES quiet periods.

## 2. Cause

The tracking gear was loaded into the filter only in the cycle that left IDLE. The next cycle is the waiting cycle of the loop entry, in which the filter is loaded once more, and that load took the default gear, acquisition.

## 3. Fix

The load of the waiting cycle now keeps the tracking gear when the state is TRACK. The cases preset_track and reference_step_codes start in tracking from presets and check that the gear reads 1 from the enable on.

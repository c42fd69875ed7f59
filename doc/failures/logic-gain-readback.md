# Loop logic: GAIN hides a measurement outside its bounds

## 1. Failure

In the logic bench case gain_below_bound (a DCO whose gain gives a gain_count of 12 against a GAIN_COUNT_MIN of 24) calibration ended in FAIL with cal_fail, as it should, but the GAIN register read 77, its reset value, instead of the measured 12.

## 2. Cause

The measured gain_count was loaded only on the path where it lay within its bounds. A failed measurement left the register as it was.

## 3. Fix

The measured gain_count is now loaded at the end of GAIN before the bounds are judged, saturated to 0 to 255, so GAIN shows the value that made calibration fail.

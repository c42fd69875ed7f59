# Loop logic: band trials misread at the retime flop's ambiguity

## 1. Failure

In the logic bench case search_phases (16 cold starts at N = 7 on the nominal band table, starting phases 1/16 UI apart, with the retime flop resolving either way within 0.02 UI of its edge) two starts calibrated wrongly. One measured a gain_count of 73 against 80.7, 9.5% low. The other kept band 13, where band 12 lies nearer the target. With an ideal retime flop all 16 starts passed.

## 2. Cause

Band trials and the gain measurement chose the count by the fixed rule, because the prediction was used only while the loop ran. A capture that opened or closed a trial and fell within the flop's ambiguity was read one whole cycle off. One UI in an 8-cycle trial is 12.5 MHz at every N, about half a band step, and one UI in a 24-cycle gain measurement is 8 counts of about 80.

## 3. Fix

Within BAND and GAIN the capture now predicts from its last two captures, and the prediction is distrusted only in the cycles where the sequencer moves the band or the fine code. The ends of each trial are therefore chosen against the prediction, and all 16 starts of search_phases keep the nearer band and measure gain_count within 3 counts.

# Search window lost by the model's counter

## What failed

The logic bench case end_band_ff_n14 (new mode, N = 14), run on the ss fit with every other case of the bench, never locked. The search ended at band 2 instead of band 7, both calibrations failed and cal_fail was raised. In the trace the window of trial band 4 (4.30 GHz at tap 7, about 69 prescaler cycles in 16 reference cycles against a load of 56) ended without a terminal edge, so early stayed low and the trial bit was dropped. The RTL read early correctly; the failure was in the model.

## Cause

At the end of each advance the model takes the prescaler edges passed so far off the counter state. When a reference edge fell after the last prescaler edge of the count but before the terminal edge, which comes terminal_lag_edges ring edges later, the state went to 0 there. The next advance then found no launching edge left, and no tc edge was scheduled. The gap is two ring edges, about 0.4 ns of each 4 ns reference cycle, so roughly one terminal count in ten was lost (an estimate from the gap, not a count of runs).

## Fix

The model keeps the launching ring edge when a count passes the last prescaler edge and fires tc from it. With that change every case of the logic bench passes on the ss fit, end_band_ff_n14 at band 7.

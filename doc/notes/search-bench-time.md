# Band search bench run time

## What failed

`signoff sim signoff/crebs.toml search --corner tt` stopped at the bench's 30-minute limit, during a second run of the N = 20 windows. The same bench run outside signoff finished with no wrong decision, after 31.6 CPU-minutes of ngspice (schematic).

## Cause

Each run of two windows takes about 9 CPU-minutes: 152 ns at the 4 ps step, with about 550 FinFETs. The loads were first taken from the band probe's frequency alone, which put them at 78 and 81 where the windows counted 80.11 and 80.16. The count starts at the first pck edge after reset, so it runs about half a count above the frequency times the window. Because the loads must be floor(x) - 1 and ceil(x) + 1 of the count measured in the windows, the driver ran the N = 20 windows again.

## Fix

The driver now adds half a count to the probe's estimate. With that change the bench at ss chose every load at the first try and took 20.1 CPU-minutes (benches/decks/search.sp, schematic). At tt the new estimate for N = 20 is 80.1, which gives the loads of the second run (79 and 82), but the tt run has not been repeated with it. A run can still be repeated when a window's count lies close to a whole number, so the bench should be allowed 45 minutes under signoff.

## Band probes

The driver no longer finds the band by a successive-approximation search. Because the bands slow as the code rises, the nearest band to the target is the highest band still at or above it or the next slower one, and each probe after the first (code 8, which also times the hold divider) is aimed at that pair as predicted from the probes so far, with the frequency taken to fall as 1/(code + 9). At tt this took probes 8, 5 and 4 at N = 20 (8, 4, 6 and 5 before) and 8, 13 and 12 at N = 12, and chose the same bands 4 and 13. Because each probe is its own run from the same start, the windows and their figures did not change (errors 0, x_n20 80.8782, hold_settle_ns 22.6463 in `python3 -m benches.search --targets 20 --corner tt`, schematic, before and after). One probe of 12 ns is a few percent of the bench, less than the run-to-run spread of that measurement on the loaded machine (see the note on CI time).

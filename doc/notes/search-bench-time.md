# Band search bench run time

## What failed

`signoff sim signoff/crebs.toml search --corner tt` stopped at the bench's 30-minute limit, during a second run of the N = 20 windows. The same bench run outside signoff finished with no wrong decision, after 31.6 CPU-minutes of ngspice (schematic).

## Cause

Each run of two windows takes about 9 CPU-minutes: 152 ns at the 4 ps step, with about 550 FinFETs. The loads were first taken from the band probe's frequency alone, which put them at 78 and 81 where the windows counted 80.11 and 80.16. The count starts at the first pck edge after reset, so it runs about half a count above the frequency times the window. Because the loads must be floor(x) - 1 and ceil(x) + 1 of the count measured in the windows, the driver ran the N = 20 windows again.

## Fix

The driver now adds half a count to the probe's estimate. With that change the bench at ss chose every load at the first try and took 20.1 CPU-minutes (benches/decks/search.sp, schematic). At tt the new estimate for N = 20 is 80.1, which gives the loads of the second run (79 and 82), but the tt run has not been repeated with it. A run can still be repeated when a window's count lies close to a whole number, so the bench should be allowed 45 minutes under signoff.

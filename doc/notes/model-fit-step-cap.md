# Model fit runs stopped on a time step too small

## What failed

The model's fit runs stopped with "Timestep too small" a few tens of picoseconds after an edge of a source, on the output of the bench inverter that the source drives or on a control input held through 1 kOhm. Each was a model testbench deck on the schematic.

| Run | Cap | Stopped at | Node |
|---|---|---|---|
| model/decks/pfd.sp, ss | 10 ps | 2.09 ns | ref |
| model/decks/pfd.sp, tt, ss and ff, with 1 fF on the load inverters | 10 ps | 2.02 to 34.3 ns | ref |
| model/decks/pfd.sp, tt, no minbreak | 5 ps | 2.04 ns | ref |
| model/decks/divider.sp, tt | 8 ps | 7.44 ns | ck |
| model/decks/hold.sp, tt, 25 ps tap edges | 20 ps | 1.01 ns | hold |
| model/decks/hold.sp, ff, 100 ps tap edges | 20 ps | 1.05 ns | hold |

The same detector deck finished at a 2 ps cap (93 CPU-s for 100 ns at ss), the divider deck at 8 ps finished at ss, and the hold deck at 10 ps finished at ff.

The hold deck also failed its operating points at ff (every node NaN for taps 2, 3, 5 and 6) with `rshunt=1e11` and without any shunt, as the hold divider's own deck once did at -40 C. With `rshunt=1e10` every tap converged at ff, and the taps moved by under 2 uV.

## Cause

The cause of the stopped transients was not isolated. Looser tolerances, more Newton iterations (itl4 up to 100), gear integration, a lower xmu, a series resistor at the source and 20 fF on the held inputs did not help. Before the failing edge at a 10 ps cap, the detector's reference node alternated by about 1 mV from one step to the next, the ringing that trap integration shows when its step is long against the node's time constant.

## Fix

Every fit deck merges source breakpoints closer than 10 fs (minbreak). The detector deck runs at a 5 ps cap, the divider deck at 5 ps and the hold deck at 10 ps with `rshunt=1e10`. The fit runs a deck again at the next finer cap (3 ps for the detector, 4 and then 3 ps for the divider, 5 and then 2 ps for the hold divider, half the step for the ring) when, and only when, ngspice stops on a time step too small, and says so in its progress. Any other failure ends the fit.

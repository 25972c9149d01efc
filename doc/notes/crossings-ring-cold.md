# Oscillator bench at slow and cold

At slow and cold (ss, 0.665 V, -40 °C, rscale = cscale = 1.2) the ring oscillates in every band at every vtune level of the sweep, and every row of the oscillator bench is met. The bench itself stopped three times before that, each time for a measurement or solver limit rather than a fault of crebs_vco. No circuit was changed.

## Slow bands in the sweep

### What failed

The band sweep of `make crossings` on commit 8a96a0d stopped at code 12 with "only 2 rising edges found, three or more needed".

### Cause

The ring had not stopped. In the stopped run, code 12 ran with a steady period of 547 ps (1.83 GHz) at 0.20 V, and its first segment held four rising edges. The sweep reads each segment over its last 1.5 ns, which holds three rising edges for certain only above 2 GHz. At tt, ss and ff the slowest band at 0.20 V is 2.07 GHz or faster, so the limit was never reached there. At -40 °C code 15 runs at 1.606 GHz at 0.20 V.

### Fix

A window that holds fewer than three rising edges now opens 0.5 ns earlier. A sweep window then starts 0.5 ns after its vtune step. At slow and cold four points are read that way: code 12 at 0.20 V, code 13 at 0.3286 vdd and code 15 at both. Over the other 92 points, a 2 ns window read within 0.15% of the 1.5 ns window, the largest differences being at 0.20 V, where the bias is still settling from its start (ring runs of every code on commit c8f24d6 by a scratch script that reads both windows, 127 CPU-s). A ring that stops, or runs below 1.5 GHz, still fails the sweep.

## Slow seeds

### What failed

With the sweep mended, seed 1's settled run at code 15 and 0.3286 vdd stopped with two rising edges in its 2 ns window.

### Cause

Seed 1 runs code 15 at 1.35 GHz there, 17% below the nominal 1.62 GHz. At -40 °C the spread of code 15 over the eight seeds is 10.9% (sigma over the mean, at the first window), against 5.0% at ss and 125 °C in the band plan's run on commit af7f8a4. A 2 ns window is sure of three edges only above 1.5 GHz.

### Fix

The same rule opens a seed's window 0.5 ns earlier, 0.5 ns after the ring is released from its lopsided start. A seed's run of 3 ns then measures down to 1.2 GHz.

## Operating points at -40 °C

### What failed

Seed 6's settled run at code 15, and the runs of seeds 7 and 8 with ib_ring forced to the diode's level at code 0, found no operating point. ngspice reported NaN on every node after gmin and source stepping, with "trouble with node en".

### Cause

The search diverges from some starting points only. In copies of the two decks, seed 6's settled run converged with the nodeset on ib_ring removed or set to 0.31 V, and seed 7's forced run converged from 0.30, 0.33 or 0.35 V but not from 0.308968 or 0.32 V. Both converged to the same levels (0.320354 V and 0.308968 V) whenever they converged. The gear method and a smaller gmin (seed 6), and 100 gmin or source steps (seed 7), did not help. This matches the fragile solve of the bias cell at -40 °C recorded in the note on the start-up network of the ring's fixed current.

### Fix

A settled or forced run that finds no operating point runs again with en also set to vdd at the start of the search (`.nodeset`, enabled by the deck parameter ennodeset). The three failing runs converged that way in the run below. A run that converged at the first attempt is unchanged, and any other failure still stops the bench.

## The model's ring fit

### What failed

Run A of the loop bench at slow and cold (`make crossings` on commit 532c74c) stopped in its block fits with "ring: only 2 rising edges found, three or more needed", after 6 CPU-s. The model's ring fit reads each of its six vtune segments over the last 1.5 ns of 3 ns, the same limit that stopped the oscillator's sweep above.

### Fix

The fit's window also opens 0.5 ns earlier where it holds fewer than three rising edges, 1 ns after the vtune step (commit 0f02826). Where 1.5 ns holds three edges the figures do not move, so the fits at tt, ss and ff are as before. The ring fit alone then ran at slow and cold (`python3 -m model.fit --corner ss_cold --parts ring` with the crossing's environment, schematic, 120 CPU-s, on commit 0f02826 and again with the same table on 892650e). It gave code 15 at 1.602 GHz at 0.20 V and 2.755 GHz at the rail, and code 0 at 4.093 and 6.621 GHz.

## Results

The results below come from the oscillator bench at slow and cold on commit c8f24d6 (`env SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2 python3 -m benches.vco --folder DIR`, schematic). The run took 556 CPU-s and 555 s of wall time at a load average of 1 to 5.

| Figure | Limit | Value |
|---|---|---|
| Slowest band at 0.20 V, code 15, f_low_ghz | ≤ 3.0 GHz | 1.606 |
| Fastest band at 0.50 V, code 0, f_high_ghz | ≥ 5.0 GHz | 6.131 |
| Least overlap of adjacent bands, overlap_pct | ≥ 20% | 73.4 |
| Code 15 at 0.3286 vdd, cover_low_ghz | ≤ 3.0 GHz | 1.621 |
| Code 0 at 0.6714 vdd, cover_high_ghz | ≥ 5.0 GHz | 5.758 |
| Code 15 at 0.3286 vdd, highest of eight seeds, cover_low_mc_ghz | ≤ 3.0 GHz | 1.834 (seed 2) |
| Code 0 at 0.6714 vdd, lowest of eight seeds, cover_high_mc_ghz | ≥ 5.0 GHz | 5.196 (seed 1, settled) |
| Error at the first window, start_error_pct | ≤ 0.5% | 0.240 |
| Drift to settled, drift_pct | ≤ 2.5% | 0.625 |
| Fractional gain over the lock window, %/V | | 145 to 161 |
| Code 0 with vtune at vdd, fmax_ghz | | 6.633 |
| Ring and buffer power, code 0 at mid window, mW | | 1.24 |

The band nearest 5 GHz at mid window is code 0 (4.72 GHz), with a gain of 7.11 GHz/V over the lock window.

The ring's fixed current does not lean against temperature at this crossing. Compared with ss at 125 °C in the CI run of 4d6d6e6, code 0 at the top of the lock window runs 5% slower (5.758 against 6.08 GHz) and code 15 at the bottom 22% slower (1.621 against 2.09 GHz). The top of the plan keeps 3.9% of margin under mismatch (seed 1), which is the least of the oscillator's rows at any crossing. crebs_bias sets that current and was not changed here.

## The corners of CI

A window is opened earlier only where it would otherwise fail, and a run is repeated only where its first attempt stopped, so the figures at tt, ss and ff cannot move. `python3 -m benches.vco --corner CORNER --folder DIR` on commit c8f24d6 gave every figure of the README's table at tt, ss and ff to its printed digits, as in the CI run of 4d6d6e6 (schematic). No run was repeated. The runs took 464, 556 and 566 CPU-s one after another, at load averages of 1 to 6 from other work on the machine.

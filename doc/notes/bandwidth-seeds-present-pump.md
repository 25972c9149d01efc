# Bandwidth over the pump's seeds on the undegenerated pump

## What failed

The least crossover over the pump's eight mismatch seeds (bandwidth_seeds_low, at least 5.6 MHz) was missed at every corner on the cells of commit 6edf600, whose pump had no degeneration. The figures come from one run of `python3 -m benches.model --corner CORNER` at each corner (model loop with the block fits from the schematic, each seed's pump current from a DC run of the schematic with 15 mV on every FinFET of the bias cell and pump).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_seed_min_mhz | ≥ 5.6 MHz | 5.17 | 5.22 | 5.39 |
| bw_seed_max_mhz | ≤ 10.4 MHz | 8.70 | 8.68 | 8.48 |
| pm_seed_min_deg | ≥ 55° | 61.7 | 59.9 | 56.8 |
| Worst case | | seed 1, N = 20, code 25 | seed 1, N = 12, code 33 | seed 1, N = 12, code 19 |
| Seed's current against the fit's | | 20.5 against 31.2 µA | 22.2 against 32.4 µA | 19.4 against 31.5 µA |

The nominal bandwidth rows are met (7.64 to 8.74, 7.43 to 8.19 and 8.28 to 8.34 MHz at tt, ss and ff in the same runs). This is a schematic failure. No layout exists.

## Cause

The pump's one-fin units at 1.25 µA run in weak inversion without degeneration, so sigma(Icp) at code 33 is 12.6% to 16.4% over the seeds (pump bench). Seed 1 sits 32% to 39% below the fit's current at every corner, and the gain trim can't see it. The seeds' results in the note on bandwidth over the pump's seeds were taken on the degenerated pump, whose spread was 3.0 to 3.1%.

## Fix

The degenerated pump is back in the design, with the detector's inverted outputs matched so that run B keeps its charge check (doc/notes/pump-charge-offset.md). Its spread is 3.0 to 3.1%, and the model bench at ss gave 6.86 to 8.27 MHz over the seeds with it.

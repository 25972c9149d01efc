# Ring current after the start-up boost under mismatch

## What failed

With the first cut of crebs_bias, the oscillator's frequency moved by up to 18.5% some tens of microseconds after the loop had locked, in the vco bench's mismatch runs (`signoff sim signoff/crebs.toml vco --corner CORNER`, eight seeds, schematic). Each seed ran code 15 at 0.3286 vdd and code 0 at 0.6714 vdd once 8 ns after en rises, while the start-up boost of crebs_bias holds ib_ring, and once from the bias's operating point with the boost idle. The change from the first state to the second is listed below for seeds 1 and 3, which move most in code 15. These runs used the cells of the degenerated pump reference.

| Corner | Code 15, seed 1 | Code 15, seed 3 | Code 0, seed 1 | Code 0, seed 3 |
|---|---|---|---|---|
| tt | +16.1% | -10.2% | +8.2% | -5.5% |
| ss | +9.3% | -7.9% | +5.1% | -4.5% |
| ff | +18.5% | -11.0% | +9.0% | -5.5% |

Without mismatch the two states agree within 0.7% at tt and 1.4% at ss (scratch runs of the settled deck against the bench's nominal sweep). That small difference fits the header's gate leakage, which lifts ib_ring across the 3.5 MOhm filter once the boost has let go, but it was not traced further.

The change was a drift, not a step. The boost ended 13 ns (tt) to 21 ns (ss) after en, and the filter then moved ib_ring from the boost's level to the diode's with a time constant of about 50 µs (3.5 MOhm and 15 pF), long after the band search, the trim and lock. With a fractional gain near 100%/V, a drift of 10% to 18% moves the locked vtune by about 0.1 to 0.17 V, against a lock window 0.24 V wide at tt, and the loop would have had to follow it without running out of the window.

This was a schematic failure. No layout exists.

## Cause

The first cut's boost charged the 15 pF through copies of the diode (Nsdiode, 2200 fins) and of the five units (Nsink, 1000 fins), 200 times their size. The mismatch rule puts a 15 mV threshold shift on every instance, so each copy carried an offset of its own, as large as that of the diode (Ndiode, 11 fins) and as that of each unit it copies. The boost then left ib_ring where the copies agree, not where the diode settles.

## Fix

The filter resistor is bypassed from en until a 160 kOhm, 1 pF timer opens the bypass (about 66 ns after en at ff, 105 ns at tt and 148 ns at ss), so that the diode itself settles the 15 pF once the boost has roughed it in. The diode and its units run at 96 µA in repeated instances (15 one-fin units and 11 diode instances of 3 fins), which gives a settling time constant of about 27 ns at tt and 48 ns at ss. The boost copies are built from 11 and 15 repeated instances at 67 times size, so that they average their offsets as the diode and units do. The start pulse is shorter than in the first cut, about 8 ns at tt and 12 ns at ss. The sequencer waits the 40-cycle bias step (160 ns) before the first search window, so the bypass has opened and the diode has settled ib_ring when the search starts.

The fix adds 48 FinFETs to crebs_bias, 160 in all. Because the mismatch seeds draw their offsets in netlist order, every seed of every block after crebs_bias has new draws.

## Results

The vco bench measures the ring at codes 15 and 0 at the lock window's ends over eight mismatch seeds with ib_ring in three states: where the first search window finds it (from a run of the bias from en to the end of the bias step), at the diode's own level, and settled. start_error_pct is the worst error of the first state against the second, and drift_pct the worst change from the first to the settled state. The model bench turns the nominal drift of codes 0 and 15 into the least vtune margin of every locked run once the ring has drifted, drift_margin_mv. All figures are from the schematic.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ring at the first window against the diode's own level, worst of eight seeds, start_error_pct | ≤ 0.5% | 0.162 | 0.237 | 0.141 |
| Drift from the first window to settled, worst of eight seeds, drift_pct | ≤ 2.5% | 0.736 | 1.411 | 0.249 |
| Code 15 at 0.3286 vdd, highest of the seeds and states, cover_low_mc_ghz | ≤ 3.0 GHz | 2.336 | 2.217 | 2.548 |
| Code 0 at 0.6714 vdd, lowest of the seeds and states, cover_high_mc_ghz | ≥ 5.0 GHz | 6.963 | 5.730 | 8.785 |
| Nominal drift of codes 0 and 15 at mid supply (model) | | -0.45%, -0.51% | not run | -0.17%, -0.19% |
| Least vtune margin after the drift, drift_margin_mv (model) | ≥ 0 mV | 56.6 | not run | 38.8 |
| Loop bandwidth over the pump's eight seeds, bw_seed_min_mhz to bw_seed_max_mhz (model) | 5.6 to 10.4 MHz | 7.40 to 9.27 | not run | 8.08 to 8.97 |
| Lock from reset, new mode, lock_new_us (model) | ≤ 1.5 µs | 1.278 | not run | 1.326 |
| Ring current noise, current_noise_ppb | ≤ 12 ppb/√Hz | not run | 11.21 | not run |

Runs: `python3 -m benches.vco --corner CORNER` on commit c6695d8 at tt and on commit af7f8a4 at ss and ff, `python3 -m benches.model --corner CORNER` on commit de0d454 with the start run's step cap of the later bench commits (20 ps at tt, and 5 ps after a stop at 20 ps at ff), and `python3 -m benches.ringnoise --corner ss` on commit c6695d8. Every other row of these benches is met at the corners run. Seed 1 sets both vco figures at tt, at code 15.

## Earlier attempt on the old pump

The same fix was first tried on the pump of that time, whose units had one fin and no degeneration, and was taken out. The new draws of the pump's mismatch seeds spread its crossover from 3.67 to 11.66 MHz at tt against the 5.6 to 10.4 MHz rows, and at ff the DC sweep of the pump fit deck failed to converge for seed 3. On the degenerated pump the seeds stay inside the rows at tt and ff (table above), and the model bench converged at ff.

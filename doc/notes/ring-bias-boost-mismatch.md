# Ring current after the start-up boost under mismatch

## What failed

The oscillator's frequency moves by up to 18.5% some tens of microseconds after the loop has locked, in the vco bench's mismatch runs (`signoff sim signoff/crebs.toml vco --corner CORNER`, eight seeds, schematic). Each seed runs code 15 at 0.3286 vdd and code 0 at 0.6714 vdd once 8 ns after en rises, while the start-up boost of crebs_bias holds ib_ring, and once from the bias's operating point with the boost idle. The change from the first state to the second is listed below for seeds 1 and 3, which move most in code 15. These runs used the cells of the degenerated pump reference. An earlier set on a revision of crebs_bias that was still being changed gave +14.5% and -10.6% for code 15 at ff.

| Corner | Code 15, seed 1 | Code 15, seed 3 | Code 0, seed 1 | Code 0, seed 3 |
|---|---|---|---|---|
| tt | +16.1% | -10.2% | +8.2% | -5.5% |
| ss | +9.3% | -7.9% | +5.1% | -4.5% |
| ff | +18.5% | -11.0% | +9.0% | -5.5% |

Without mismatch the two states agree within 0.7% at tt and 1.4% at ss (scratch runs of the settled deck against the bench's nominal sweep). That small difference fits the header's gate leakage, which lifts ib_ring across the 3.5 MOhm filter once the boost has let go, but it was not traced further.

The change is a drift, not a step. The boost ends 13 ns (tt) to 21 ns (ss) after en, and the filter then moves ib_ring from the boost's level to the diode's with a time constant of about 50 µs (3.5 MOhm and 15 pF), long after the band search, the trim and lock. With a fractional gain near 100%/V, a drift of 10% to 18% moves the locked vtune by about 0.1 to 0.17 V, against a lock window 0.24 V wide at tt, and the loop must follow it without running out of the window. No loop or model run has followed such a drift yet.

This is a schematic failure. No layout exists.

## Cause

The boost charges the 15 pF through copies of the diode (Nsdiode, 2200 fins) and of the five units (Nsink, 1000 fins), 200 times their size. The mismatch rule puts a 15 mV threshold shift on every instance, so each copy carries an offset of its own, as large as that of the diode (Ndiode, 11 fins) and as that of each unit it copies. The boost then leaves ib_ring where the copies agree, not where the diode settles.

## Fix

The design still has the first cut's boost. A fix was designed and simulated on the schematic, and is kept out of the product for now (attempt 1 below). Until it is in, the vco bench reports the worse of the boosted and settled states in cover_low_mc_ghz and cover_high_mc_ghz, and the sequencer already waits the 40-cycle bias step that the fix needs.

## Attempt 1: the diode finishes the precharge

The filter resistor is bypassed from en until a 160 kOhm, 1 pF timer opens the bypass (about 66 ns after en at ff, 105 ns at tt and 148 ns at ss), so that the diode itself settles the 15 pF once the boost has roughed it in. The diode and its units were raised to 96 µA in repeated instances (15 one-fin units, 11 diode instances of 3 fins), which gives a settling time constant of about 27 ns at tt and 48 ns at ss, and the boost copies were built from 11 and 15 repeated instances at 67 times size, so that they average their offsets. The bias cell then drew 88 to 95 µW at tt over the eight seeds. The circuit, its refitted blocks and its note are in commit c2d059f, and the vco bench's first-window and drift measurements (commit 92d3be0) and the model's vtune margin after the drift (commit 728eabe) came with it.

On the schematic the fix met both new rows and every band plan row (`python3 -m benches.vco` and `python3 -m benches.ringnoise` at each corner):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ring at the first window against the diode's own level, worst of eight seeds, start_error_pct | ≤ 0.5% | 0.153 | 0.240 | 0.130 |
| Drift from the first window to settled, worst of eight seeds, drift_pct | ≤ 2.5% | 0.700 | 1.534 | 0.234 |
| Ring current noise, current_noise_ppb | ≤ 12 ppb/√Hz | 9.25 | 11.21 | 7.72 |
| Lock from reset, new mode, lock_new_us (model with the RTL) | ≤ 1.5 µs | 1.278 | 1.362 | 1.326, read from its runs |
| Least vtune margin after the drift, drift_margin_mv (model) | ≥ 0 mV | 56.6 | 67.6 | not printed |

It was taken out because it broke the model bench, which was run with the pump of that time (one-fin units without degeneration):

- The pump's mismatch seeds draw their offsets in netlist order, and the 48 added FinFETs of crebs_bias gave the pump reference new draws. The crossover over the seeds then ran from 3.67 to 11.66 MHz at tt and from 4.10 to 10.51 MHz at ss, against 5.6 to 10.4 MHz.
- At ff the DC sweep of the pump fit deck failed to converge for seed 3 (timestep too small at the bias cell's enb), so the model bench printed no figure and every model row failed there.
- The vco bench took 1746 to 1913 CPU-s a corner, because every ring run carries the larger bias cell and each seed adds a 160 ns start run at 5 ps steps.

Both model failures come from the old pump's spread, which the degenerated pump now in the product reduces to about 3%, so the fix is expected to be brought back on the present pump once the model bench has been run with both. The two measurements left with it, because on the present bias the vco bench's start and diode decks failed their operating point at ff for seed 3, and the model's drift run failed the same way. On the present bias at tt and ss, the vco bench printed start_error_pct 14.3% and 9.2% and drift_pct 15.9% and 8.6% (`python3 -m benches.vco` on commit 43bc4bf, schematic), which is the fault this note describes.

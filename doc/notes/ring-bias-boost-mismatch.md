# Ring current after the start-up boost under mismatch

## What failed

The oscillator's frequency moved by up to 18.5% some tens of microseconds after the loop had locked, in the vco bench's first mismatch runs (eight seeds, schematic). Each seed ran code 15 at 0.3286 vdd and code 0 at 0.6714 vdd once 8 ns after en rose, while the start-up boost of crebs_bias held ib_ring, and once from the bias's operating point with the boost idle. The change from the first state to the second is listed below for seeds 1 and 3, which moved most in code 15.

| Corner | Code 15, seed 1 | Code 15, seed 3 | Code 0, seed 1 | Code 0, seed 3 |
|---|---|---|---|---|
| tt | +16.1% | -10.2% | +8.2% | -5.5% |
| ss | +9.3% | -7.9% | +5.1% | -4.5% |
| ff | +18.5% | -11.0% | +9.0% | -5.5% |

The boost ended 13 ns (tt) to 21 ns (ss) after en, and the 3.5 MOhm filter with its 15 pF then moved ib_ring from the boost's level to the diode's with a time constant of about 50 µs, long after the band search, the trim and lock. With a fractional gain near 100%/V, the drift moved the locked vtune by 0.1 to 0.17 V in a lock window 0.24 V wide.

## Cause

The boost charged the 15 pF through single-instance copies of the diode (2200 fins) and of the five units (1000 fins), 200 times their size. The mismatch rule puts a 15 mV threshold shift on every instance, so each copy carried an offset as large as that of the whole diode or of one unit, and the boost left ib_ring where the copies agreed, not where the diode settles.

## Fix

The filter resistor is now bypassed through the bias step, so that the diode itself finishes the charge that the boost has roughed in:

1. When en rises, the boost copies drive ib_ring through the transmission gate, as before, but only for about 8 ns at tt and 12 ns at ss.
2. From en on, an n switch (Nbypass, 128 fins) joins the diode node to ib_ring across rfilt. Once the boost lets go, the diode settles the 15 pF to its own level with the time constant C/G of its conductance.
3. A timer of 160 kOhm and 1 pF opens the bypass about 148 ns after en at ss and 66 ns at ff (scratch start runs of seed 1), and about 105 ns at tt (scaled from a run with 140 kOhm), before the first search window opens 41 reference cycles after bias_en.

After that only the header's gate leakage moves ib_ring, through rfilt with the filter's 50 µs time constant. That drift is bounded separately (the bias_drift row), because even nominal devices lift ib_ring by 1.4 mV at tt and 3 to 4 mV at ss.

The sizes were chosen for the settling in a 40-cycle step, with the bias cell's power under 100 µW.

| Part | Size | Reason |
|---|---|---|
| Units (Nring1 to Nring15) | 15 one-fin slvt, 42 nm, 96 µA in all at tt | three times the old current, for three times the diode's conductance, and 15 instances to average their offsets |
| Diode (Ndiode1 to Ndiode11) | 11 instances of 3 fins, 20 kOhm a fin at the source (607 Ohm) | the fixed header's density (649 fins), so the header still carries 19.7 times the diode's current, about 1.9 mA at tt |
| Diode drain level (rdiolevel, Ndiodesw) | 1.13 kOhm, 24 fins | the old 130 mV drop at three times the current |
| Boost diode copy (Nsdiode1 to Nsdiode11) | 11 instances of 201 fins | 67 times the diode, in as many instances, so its offset averages as well as the diode's |
| Boost sink copy (Nsink1 to Nsink15) | 15 instances of 67 fins | 67 times the units, one instance a unit |
| Bypass switch (Nbypass) | 128 fins slvt, gate at vdd while on | under 100 Ohm, a small part of the diode's 1/G, and held off by 0.33 V once open |
| Start pulse timer (rdelay) | 12 kOhm into 1 pF | ends the boost by about 8 ns at tt, leaving the diode the rest of the step |
| Bypass timer (rlate, clate) | 160 kOhm into 1 pF | opens the bypass late enough at tt and ff for the diode to settle, and before 160 ns at ss, where rscale and cscale stretch it 1.44 times |

The boost still draws 6.4 mA at tt while the start pulse is high. The bypass is also closed while en is low, where it joins two nodes that are both pulled to vdd.

## Results

The figures below come from `python3 -m benches.vco --corner CORNER` and `python3 -m benches.ringnoise --corner CORNER` on this bias (schematic). start_error_pct is the worst over eight seeds and codes 0 and 15 of the ring at the first window against the ring with ib_ring held at the diode's own level, and drift_pct the worst of the settled ring against the first window.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ring at the first window against the diode's level, start_error_pct | ≤ 0.5% | 0.153 | 0.240 | 0.130 |
| Drift from the first window to settled, drift_pct | ≤ 2.5% | 0.700 | 1.534 | 0.234 |
| Seed and code of the worst start error | | 5, code 15 | 7, code 15 | 5, code 15 |
| Seed and code of the worst drift | | 5, code 15 | 5, code 15 | 1, code 15 |
| Slowest band at 0.20 V, f_low_ghz | ≤ 3.0 GHz | 2.159 | 2.066 | 2.329 |
| Fastest band at 0.50 V, f_high_ghz | ≥ 5.0 GHz | 7.584 | 6.249 | 9.391 |
| Least overlap of adjacent bands, overlap_pct | ≥ 20% | 56.8 | 52.3 | 54.3 |
| Code 15 at 0.3286 vdd, cover_low_ghz | ≤ 3.0 GHz | 2.185 | 2.088 | 2.370 |
| Code 0 at 0.6714 vdd, cover_high_ghz | ≥ 5.0 GHz | 7.433 | 6.084 | 9.347 |
| Code 15 at 0.3286 vdd, highest over the seeds and states, cover_low_mc_ghz | ≤ 3.0 GHz | 2.570 | 2.358 | 2.837 |
| Code 0 at 0.6714 vdd, lowest over the seeds and states, cover_high_mc_ghz | ≥ 5.0 GHz | 6.823 | 5.696 | 8.574 |
| Ring current noise, 1 to 125 MHz, current_noise_ppb | ≤ 12 ppb/√Hz | 9.25 | 11.21 | 7.72 |
| CPU time of the vco bench, s | | 1746 | 1703 | 1913 |
| CPU time of the seed runs in it, s | | 1051 | 1029 | 1043 |
| CPU time of the ringnoise bench, s | | 80 | 81 | 84 |

The ring's error at the first window is held to a quarter of a percent at every seed. The worst seeds of the first attempt's boost (16.1%, 9.3% and 18.5% at tt, ss and ff) are gone, because the copies now average their offsets and the diode itself settles the rest. The drift that remains is the header's gate leakage, which lifts ib_ring from the first window to settled by 1.1 to 1.5 mV at tt and 3.0 to 4.2 mV at ss over the seeds, and so slows the ring by up to drift_pct. Every row of the band plan holds at every corner, and the ring current noise is unchanged, because the diode and units reach the header's gate only through the filter.

The bias cell draws 126 to 136 µA from its supply at tt over the eight seeds (88 to 95 µW), of which 96 µA flow in the diode and its units and 10 µA in the pump reference that the deck's diodes terminate. The first cut drew 66 µA.

The vco bench now takes about 29 CPU-minutes a corner on a shared machine, against the 8 CPU-minutes of its budget. The bias cell has 107 FinFET instances in place of 59, which makes every oscillator run about 40% dearer, and each seed adds a 160 ns start run of about 75 CPU-s and four more ring runs.

## Lock with the longer bias step

The figures below come from `python3 -m benches.model --corner CORNER --fit tests/cases/fit_CORNER.json` on the refitted blocks (model with the RTL), with the sequencer's 40-cycle bias step. drift_margin_mv is the least distance of every locked vtune of the bench's runs from the 0.20 to 0.50 V tuning window, once the ring has moved by the nominal drift of codes 0 and 15 from the first window to settled (the vco bench's start and settled decks at mid supply).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock from reset, new mode, lock_new_us | ≤ 1.5 µs | 1.278 | 1.362 | 1.326 (runs, not printed) |
| Lock from reset, fallback mode, lock_fallback_us | ≤ 4 µs | 3.550 | 3.658 | 3.630 (runs, not printed) |
| Nominal drift to settled, codes 0 and 15 | | -0.45%, -0.52% | -0.94%, -1.03% | -0.17%, -0.19% |
| Least vtune margin after the drift, drift_margin_mv | ≥ 0 mV | 56.6 | 67.6 | not printed |
| Bandwidth after trim over the pump's seeds, bw_seed_min_mhz to bw_seed_max_mhz | 5.6 to 10.4 MHz | 3.67 to 11.66 | 4.10 to 10.51 | stopped at seed 3 |
| CPU time of the model bench with the fit read, s | | 404 | 376 | 302 (stopped) |

The logic bench's slow closing cases at ss now lock 1.474 to 1.486 µs after release at N = 12 and 1.418 to 1.430 µs at N = 20 (`python3 -m benches.rtl` on the refitted blocks), against the plan's 1.35 µs, as the note on slow closing at ss describes.

## Pump seeds after the revision

The bandwidth over the pump's mismatch seeds no longer holds. The seed runs of the model bench draw the offsets of crebs_bias and crebs_cp in netlist order, and crebs_bias now has 48 more FinFETs ahead of the pump reference, so each seed gives the pump reference and the pump other offsets than before. With these draws the pump current at code 23 to 25 runs from 13 to 44 µA at tt against 29 to 31 µA fitted (seed 4 lowest, seeds 2 and 6 highest), which puts the crossover at 3.67 to 11.66 MHz. At ff the bench stops at seed 3, whose DC sweep of the pump deck fails to converge at vtune 0.4392 V (timestep too small at the bias cell's enb), so the model bench prints no figure at ff and every model row fails there. The lock times at ff above are read from its lock runs before it stopped. The pump reference itself is unchanged. Its one-fin units run in weak inversion, and its spread is listed as pump_spread (14.6% at tt on the earlier draws), so the earlier draws happened to be milder. The fix belongs to the pump reference (its degenerated revision gave 3.0 to 3.1%), not to the ring's bias, and reordering the netlist to restore the old draws would only hide it.

## Cautions

- The timer is an RC product, so the bypass opens 0.64 to 1.44 times as late as at tt over the corners. At ss the opening lies about 15 ns before the end of the bias step, and a bias step shorter than 40 cycles would cut the diode's settling short.
- The bench's start run (benches/decks/vco_start.sp) holds only the bias cell and the ring's 15 pF, so it can take 5 ps steps through the whole 160 ns. At 20 ps and more, ngspice stopped at the edge of en with a step too small at most seeds, and neither gear, a tighter reltol, rshunt nor cshunt helped. The ring's header gate, which the run leaves out, adds under 0.3% to the capacitance.
- Any change in the FinFET count of crebs_bias moves the oscillator's seeds, because crebs_vco takes its draws after those of the bias cell.

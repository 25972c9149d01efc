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

None is in the design yet. Two changes are expected to help, and neither has been simulated:

- Charge the filter from the diode node itself, with a switch across the 3.5 MOhm resistor for the first few hundred nanoseconds. The diode's 32 µA takes about 170 ns to move 15 pF by the 0.37 V from vdd to its level at tt, and the sequence has to wait for it before the search.
- Build each copy from the same unit instances as the diode and the units, so that the copies average their offsets. This narrows the difference by the square root of the instance count but leaves the diode's own offset.

Until one of them is in, the vco bench reports the worse of both states in cover_low_mc_ghz and cover_high_mc_ghz.

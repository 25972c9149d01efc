# Slow closing at ss

## What failed

The logic bench's slow closing cases at ss (slow_close_ss_n12_p0 to p75 and slow_close_ss_n20_p0 to p75) run the new mode with the pump current scaled on closing so that the crossover is 24% below the trimmed one, and with the ring slowed as the trim starts, so that the band kept by the search runs one search count below the target at tap 7. Each case must close at tap 7 and lock inside the lock window within 1.35 µs of reset release, the new mode's budget in the plan.

With the 40-cycle bias step these cases locked late. At N = 12 the loop closed at tap 7 on band 10 and locked at 0.4482 V, 1.7 mV above the top of the lock window (0.6714 vdd, 0.4465 V at ss), 1.486 to 1.498 µs after release over the four divider restart phases. At N = 20 it locked inside the window 1.426 to 1.438 µs after release. With the old 16-cycle step the same cases had locked 1.378 to 1.390 µs (N = 12) and 1.322 to 1.334 µs (N = 20) after release.

Run: `python3 -m benches.rtl` on commit 28d965f, with the committed fits (tests/cases/fit_ss.json), model with the RTL.

## Cause

The sequence closed the loop 1106 ns after release at every N, which left 244 ns of the budget for acquisition and the 35 cycles (140 ns) that the lock detector needs after closing. From tap 7 the loop had to pull the ring up by 2.1% at N = 12 and 1.3% at N = 20. The trimmed loop with its crossover 24% low did this with a peak phase error of 566 ps (N = 12), and the error then decayed on the slow closed-loop pole near the filter zero (a time constant of about 25 cycles), so the detector saw its first clear flag about 60 cycles after closing.

At N = 12 one count of a 16-cycle window is 2.1% of the target, and the band's trim difference is only 25 to 26 counts, so a count is worth about 1.1 taps. Band 10 at one count slow locks at 8.23 taps, above the window's top at 49/6 taps, whatever the logic does after the search. The trim predicted 8.12 taps for it, because the secant between taps 0 and 7 underestimates a lock above tap 7 by about 0.1 tap.

## Attempts

Each attempt was run with `python3 -m benches.rtl --case slow_close_ss_n12_pP --case slow_close_ss_n20_pP` on the working tree over commit 28d965f with that change, and the last one was committed as 6e23fff and run over the whole bench.

| Attempt | Change | N = 12 | N = 20 |
|---|---|---|---|
| 1a | Pump code doubled (up to 63) for 24 cycles after closing, the tap 7 count read during the move to tap 0, two cycles of arithmetic instead of four | 1.482 µs (p0), 0.4482 V | 1.418 µs (p0) |
| 1b | As 1a, with the doubled code held from closing to lock (at most 96 cycles) | 1.398 to 1.410 µs, 0.4482 V | 1.338 to 1.350 µs, pass |
| 2 | As 1b, and the loop closed on the next faster band when the lock is predicted within a third of a tap of the window's top | 1.282 to 1.298 µs, 0.3839 V, closed at tap 5 | 1.338 to 1.350 µs, pass |
| 3 | As 2, with the closing tap taken on the edge that reads the tap 0 count (no arithmetic step) | 1.270 to 1.290 µs, 0.3839 V, closed at tap 5 | 1.330 to 1.342 µs, pass |

In attempt 1a the boost lowered the peak phase error at N = 20 from 339 to 241 ps, but it ended while the error was still 194 ps. The proportional part of vtune then fell by 2 mV, the ring slowed again and the error rose back above the 150 ps flag, so only the 20 ns of the shorter sequence was gained. Held until lock (1b), the boost takes the error below the flag without that step, and the doubled code returns to the trimmed code on the edge where lock is declared. At N = 20 the code is 36, so the boost is limited by the DAC to 63 (1.75 times). The switch back caused no loss of lock and no failure in any case of the bench.

Attempt 2 moves the loop to band 9 at N = 12. The faster band's lock is predicted from the same two counts, against a target of 16N times the ratio of the two bands' frequencies, which the trim takes from a table of the tt bank (the ratio differs by up to 2% at ss and ff, about 0.5 tap). The loop then closes at tap 5 and locks at 0.3839 V (5.58 taps), inside the lock window and well inside the budget. The case still fails, because it requires closing at tap 7. Band 9 at tap 7 runs about 3% fast, 1.4 taps from its lock, and band 10 locks outside the window, so no band and tap choice meets both the case's closing tap and a closing at the tap nearest the lock.

## Result

The four N = 20 cases pass with 8 to 20 ns of margin and are off the pending list. The four N = 12 cases stay listed as misses. Their best figures are those of attempt 3: a lock inside the window at 0.3839 V, 1.270 to 1.290 µs after release, on band 9 closed at tap 5 rather than the tap 7 that the case requires.

Attempt 3 is commit 6e23fff. The whole logic bench on it passes every other case, and the reset test finds no unknown output (`python3 -m benches.rtl`, 11 CPU-s). The band move and the wider tap arithmetic raise the logic from 2659 to 3269 cells in yosys's generic synthesis (`rtl/check.sh`). The band move accounts for about 600 of them, and the boost and the shorter sequence for the rest.

## Stretch row

The same changes bring the new mode's worst lock from reset to 1.230, 1.262 and 1.226 µs at tt, ss and ff (`python3 -m benches.model --corner CORNER --fit tests/cases/fit_CORNER.json` on commit 6e23fff, model with the RTL), where the model bench's lock runs alone, with the same fits, gave 1.278, 1.366 and 1.326 µs on commit 28d965f. The stretch row of 1.1 µs is still missed by 126 to 162 ns. Most cases now lock on the first clear run of the detector, so the figure is close to the sequence's floor. The bias step (40 cycles), four search windows (76), the two trim counts with the move to tap 0 (141), the move to the closing tap (10) and the detector (35 after closing) add up to 302 cycles, 1.208 µs, before any settling. Meeting 1.1 µs would take shorter trim counts or detector runs than the plan allows.

## Boost after attempt 3

The boost of attempt 1b ended on the edge where lock was declared, and that step moved the ring by the phase error's share of the pump current through R. After a closing one period late at ss it left the ring 0.123% off 64 cycles after lock on the block fits of the present circuits. The boost now ends on the lock detector's twelfth clean cycle, and lock still needs 32 clean cycles in a row. The slow closing cases at N = 20 lock 1.298 to 1.310 µs after release on those fits, and the N = 12 cases still close at tap 5 (note Logic bench on refitted blocks).

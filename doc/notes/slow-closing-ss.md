# Slow closing at ss and N = 12

## What failed

The logic bench's slow closing cases at ss (slow_close_ss_n12_p0 to p75 and slow_close_ss_n20_p0 to p75) lock, but late, and at N = 12 also outside the lock window. Each case runs the new mode with the pump current scaled so that the crossover is 24% below the trimmed one (a factor of 0.745 here), and with the ring slowed as the trim starts, so that the band kept by the search runs one search count below the target at tap 7. At N = 12 the loop closes at tap 7 and locks at 0.4482 V, 1.7 mV above the top of the lock window (0.6714 vdd, 0.4465 V at ss). Lock comes 1.486 to 1.498 µs after reset release over the four divider restart phases, against the 1.35 µs budget of the new mode. At N = 20 the lock is inside the window and comes 1.426 to 1.438 µs after release.

Run: `python3 -m benches.rtl` on commit de0d454, with the committed fits of the ring bias with the filter bypass, the degenerated pump and the matched detector outputs (tests/cases/fit_ss.json), model with the RTL, with the 40-cycle bias step. With the old 16-cycle step the same cases locked 1.378 to 1.390 µs (N = 12) and 1.322 to 1.334 µs (N = 20) after release, so the N = 20 cases passed then. The 24 extra cycles (96 ns) are the time that the ring's bias filter needs to settle at the diode's own level before the first search window (see the note on the ring current after the start-up boost).

## Cause

One count of a 16-cycle search window is 1/(4N) of the target, 2.1% at N = 12, the most of any N. The band's trim difference at ss and N = 12 is only 25 to 26 counts, so that count is worth about 1.1 taps, and a band read as fast while one count slow locks above tap 8. The sequence closes the loop about 1106 ns after release at every N (1010 ns with the old step), which leaves 244 ns of the 1.35 µs budget for settling and the 32-cycle lock detection. From tap 7 to the lock voltage with the crossover 24% low, this takes 368 to 380 ns at N = 12 and 312 to 324 ns at N = 20.

A band exactly one count slow is the limit that the search may still read as fast, so the case sits at the edge of what the search allows. The miss is small but real.

## Fix

No fix has been made, and each way out changes the plan. Windows of 32 cycles at low N halve the worth of a count, to about 0.55 taps (an estimate, not run), but add 256 ns to the sequence. Keeping 16-cycle windows, the new-mode budget would have to be taken from this case, about 1.40 µs.

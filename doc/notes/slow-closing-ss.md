# Slow closing at ss and N = 12

## What failed

The logic bench's slow closing cases at ss and N = 12 (slow_close_ss_n12_p0 to p75) lock, but late and outside the lock window. Each case runs the new mode with the pump current scaled so that the crossover is 24% below the trimmed one (a factor of 0.745 here), and with the ring slowed as the trim starts, so that the band kept by the search runs one search count below the target at tap 7. The loop closes at tap 7 and locks at 0.4481 V (8.21 in tap units), 1.6 mV above the top of the lock window (0.6714 vdd, 0.4465 V at ss). Lock comes 1.378 to 1.390 µs after reset release over the four divider restart phases, against the 1.35 µs budget of the new mode.

The same cases at N = 20 pass: lock at 7.77 taps, 1.322 to 1.334 µs after release.

Run: `python3 -m benches.rtl` on the committed fits of the revised ring (tests/cases/fit_ss.json), model with the RTL.

## Cause

One count of a 16-cycle search window is 1/(4N) of the target, 2.1% at N = 12, the most of any N. The band's trim difference at ss and N = 12 is only 25 to 26 counts, so that count is worth about 1.1 taps, and a band read as fast while one count slow locks above tap 8. The sequence closes the loop 1010 ns after release at every N, which leaves 340 ns for settling and the 32-cycle lock detection. From tap 7 to the lock voltage with the crossover 24% low, this takes 368 to 380 ns at N = 12 and 312 to 324 ns at N = 20.

A band exactly one count slow is the limit that the search may still read as fast, so the case sits at the edge of what the search allows. The miss is small but real.

## Fix

No fix has been made, and each way out changes the plan. Windows of 32 cycles at low N halve the worth of a count, to about 0.55 taps (an estimate, not run), but add 256 ns to the sequence. Keeping 16-cycle windows, the new-mode budget would have to be taken from this case, about 1.40 µs.

# Search bench loads when the two counts straddle a whole number

## What failed

The CI run of commit 3537a77 (clean clone, schematic) stopped the search bench at tt with "N = 20: the
loads did not follow the measured count". The ring bias with the filter bypass had moved band 4 at tap 7
from 5.0263 to 5.0283 GHz, and the two windows then counted 81.005 and 80.988 prescaler cycles. The
first run used loads 79 and 82 from the probe. The first window's count asked for a low load of 80 and
the second's for a high load of 82, but the bench took both loads again from the mean, 80.996, which
gave 79 and 82 once more. The second run repeated the first exactly and the bench gave up.

## Cause

The bench took the next pair of loads from the mean of the two counts. The windows open at different
phases of the ring, so their counts differ by a few hundredths, and where they lie either side of a
whole number no load taken from the mean satisfies both windows.

## Fix

Each window now takes its next load from its own count (`benches.search.next_loads`): the low load from
the first window and the high load from the second. Each load is then at least a count clear of its own
window, as the judging rule requires. The loads 80 and 82 satisfy the counts of the failed run, and
tests/test_search.py holds that case. The circuits did not change.

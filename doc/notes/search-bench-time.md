# Band search bench run time

## What failed

`signoff sim signoff/crebs.toml search --corner tt` stopped at the bench's 30-minute limit, during a second run of the N = 20 windows. The same bench run outside signoff finished with no wrong decision, after 31.6 CPU-minutes of ngspice (schematic).

## Cause

Each run of two windows takes about 9 CPU-minutes: 152 ns at the 4 ps step, with about 550 FinFETs. The loads were first taken from the band probe's frequency alone, which put them at 78 and 81 where the windows counted 80.11 and 80.16. The count starts at the first pck edge after reset, so it runs about half a count above the frequency times the window. Because the loads must be floor(x) - 1 and ceil(x) + 1 of the count measured in the windows, the driver ran the N = 20 windows again.

## Fix

The driver now adds half a count to the probe's estimate. With that change the bench at ss chose every load at the first try and took 20.1 CPU-minutes (benches/decks/search.sp, schematic). At tt the new estimate for N = 20 is 80.1, which gives the loads of the second run (79 and 82), but the tt run has not been repeated with it. A run can still be repeated when a window's count lies close to a whole number, so the bench should be allowed 45 minutes under signoff.

## Band probes

The driver no longer finds the band by a successive-approximation search. Because the bands slow as the code rises, the nearest band to the target is the highest band still at or above it or the next slower one, and each probe after the first (code 8, which also times the hold divider) is aimed at that pair as predicted from the probes so far, with the frequency taken to fall as 1/(code + 9). At tt this took probes 8, 5 and 4 at N = 20 (8, 4, 6 and 5 before) and 8, 13 and 12 at N = 12, and chose the same bands 4 and 13. Because each probe is its own run from the same start, the windows and their figures did not change (errors 0, x_n20 80.8782, hold_settle_ns 22.6463 in `python3 -m benches.search --targets 20 --corner tt`, schematic, before and after). One probe of 12 ns is a few percent of the bench, less than the run-to-run spread of that measurement on the loaded machine (see the note on CI time).

## Where the CPU time goes

Each search bench makes four or five ngspice runs at a corner. The first band probe runs code 8 for 60 ns from an empty filter, which also gives hold_settle_ns. Two more probes of 12 ns place the band, and one 152 ns run holds both windows. The figures below come from those runs at tt on commit f3b686a (schematic), made one at a time by the bench's own `Bench.probe` and `Bench.windows` with `rusage all` added after `run`. You can read the same statistics from any deck that way. CPU is the user and system time of the ngspice process, with other simulations loading the machine to 11 to 14 on 8 cores.

| Run | Simulated | Step | Equations | Time points | Newton iterations | CPU-s |
|---|---|---|---|---|---|---|
| First probe, code 8 | 60 ns | 4 ps | 772 | 15031 | 49831 | 138 |
| Probe, code 4 | 12 ns | 4 ps | 772 | 3037 | 10344 | 26 to 28 in three runs |
| Windows, N = 20, band 4 | 152 ns | 3.979 ps | 1774 | 38259 | 136442 | 960 |
| Windows, N = 12, band 13 | 152 ns | 4 ps | 1774 | 38061 | 127464 | 794 |

Every run rejected one step, and its time points come to its length over the step plus a few tens at source breakpoints, so nearly every step sits at the cap. Each takes 3.3 to 3.6 Newton iterations. The device loads (the BSIM-CMG evaluations) take 90% of the analysis time, factoring 4.4%, the truncation-error check 2.3% and the solves 1.3% (windows at N = 20: 871, 42, 22 and 13 s of 967 s). The N = 20 bench therefore costs about 1150 CPU-s at tt, 83% of it in the windows, against the 19.5 CPU-minutes that it printed in the CI run of 13c592a. The N = 20 windows took 967 s of analysis in one run and 779 s in a later one with 136246 iterations, so on a shared machine compare runs by their iterations and time points rather than their CPU time.

In the six points of the CI run of 13c592a, no bench ran its windows twice. The estimate from the probe, the frequency times the window over four plus half a count, lay within 0.19 of the mean of the two counts and gave the final loads every time.

| Corner, N | Estimate | Counts in the windows | Loads |
|---|---|---|---|
| tt, 20 | 80.921 | 80.916, 80.839 | 79, 82 |
| ss, 20 | 80.582 | 80.684, 80.743 | 79, 82 |
| ff, 20 | 82.618 | 82.825, 82.708 | 81, 84 |
| tt, 12 | 48.250 | 48.295, 48.226 | 47, 50 |
| ss, 12 | 49.239 | 49.243, 49.302 | 48, 51 |
| ff, 12 | 50.295 | 50.469, 50.490 | 49, 52 |

A better estimate would save nothing at these points, and no estimate from the probe can place the count closer than the quarter count that the ring's phase at the reset adds (see below).

## Changes measured

A change to the runs was to be taken only if no window count moved by 0.02 or more, no decision changed and hold_settle_ns stayed within a few picoseconds, against the runs of f3b686a at tt and the CI run of 13c592a at ss and ff, which has the same circuits and bench. None met that, so the bench and its decks are unchanged. Each row is one run of the bench's own code at the corner shown (schematic).

| Change | Run | Result against the 4 ps runs |
|---|---|---|
| Window step 1/(25 f), 7.96 ps | windows, N = 20, tt | stopped at 4.71 ns on a time step too small at node en |
| Probe step 8, 12 and 20 ps | probe, code 4, tt | stopped on a time step too small (8 ps at 3.8 ns, node b0) |
| Probe step 6 ps | probe, code 4, tt | 5.0177 against 5.0249 GHz over the last 8 ns, 2036 points, 25% fewer iterations |
| Probe step 6 ps, windows as before | whole N = 20 bench, tt and ss | counts unchanged to three decimals, hold_settle_ns 22.653 against 22.646 and 34.995 against 34.982, 27% fewer iterations in the first probe at tt |
| Probe step 6 ps | first probe, ff | stopped at 2.58 ns on a time step too small at node en |
| Window cap 5 ps, N = 12 | windows, N = 12, tt and ss | 48.282 and 48.200 against 48.295 and 48.226, 49.228 and 49.273 against 49.243 and 49.302, 18% fewer iterations at tt |
| Window cap 4.5 ps, N = 12 | windows, N = 12, tt and ss | 48.288 and 48.214, 49.236 and 49.288, 10% fewer iterations at tt |
| Window cap 4.5 ps, N = 12 | windows, N = 12, ff | stopped at 13.2 ns on a time step too small at node en |
| Window start tpre of 4 ns | windows, N = 20, tt | 80.893 and 81.066 against 80.916 and 80.839, 2.5% fewer iterations |
| reltol 2e-3, abstol 1e-10, vntol 1e-5 or chgtol 1e-13 | probe, code 4, tt | 10217 to 10339 iterations against 10344 |
| `.save` of the written waves only | probe, code 4, tt | the same iterations and waveform |

The windows' count follows the ring's frequency over about 320 ring cycles, and trap integration at these steps moves that frequency with the square of the step. The probe at 6 ps ran 0.145% slow, which would move a count of 80 by about 0.12. Fitting the 4 and 6 ps probes to that square law puts the 4 ps probe about 0.12% slow of the converged ring, so the counts themselves carry roughly a tenth of a count of step error (an estimate from two steps). A 5 ps cap moved the N = 12 counts by up to 0.029. At 4.5 ps the counts moved by 0.012 at tt and 0.014 at ss, but the run at ff stopped, and steps above 4 ps stop on a time step too small in other runs too, as the model's fit decks do (see the note on the model fit step cap).

The 6 ps probes keep the counts, because the window step, which follows the probe's frequency, moved only from 3.979 to 3.985 ps at tt and from 3.996 to 4 ps at ss. They were not taken, because the first probe stops at 6 ps at ff and would need a second run at 4 ps, and at ss band 2 fell from 5.0051 to 4.9973 GHz, below the 5.00 GHz target, so the search ran a fourth probe (band 1) before it chose band 2 again. The saving is about 19000 of the probes' 70000 iterations at tt (the 4 ps probe of code 5 taken as that of code 4), about 4% of the bench, and less or none at the other corners.

The ring and the filter need much less than the 8 ns start. The ring's period is steady at 198.93 ps from 4 ns on and vtune is within 0.25 mV of its final value by then. The count, though, starts at the first pck edge after the reset releases the prescaler, so it depends on the ring's phase at that moment by up to a quarter count, a ring cycle over the prescaler's four. Opening the windows 4 ns earlier drew another phase, moved the second count by 0.227 and put it above 81, where load 82 lies within a count and the bench must run the windows again.

## First probe of the two benches

The search and search_n12 benches run the same first probe at a corner. In the CI run of 13c592a, their decks for it (code 8 from an empty filter, 60 ns at 4 ps) and their header.spice are identical at tt, ss and ff, and their cells.spice differ only in the title comment naming the bench. Both printed the same hold_settle_ns and code 8 frequency. A cache of identical runs saves that probe once a corner, 138 CPU-s at tt, as long as it does not count the netlist's title line as part of the run.

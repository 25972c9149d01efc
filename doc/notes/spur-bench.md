# Spur bench

The spur bench gives the reference spur after trim. The bias cell, detector, pump and filter run on transistors, locked at the static phase offset that nulls the pump's net charge, and the ring's gain, also measured on transistors at the corner, turns the vtune ripple into the sideband. You run it as `python3 -m benches.spur --corner CORNER`, or as the signoff bench `spur`, which holds spur_dbc to the reference_spur row (-35 dBc or lower).

| Figure | Meaning |
|---|---|
| spur_dbc | worst spur of the nominal sample and the eight seeds, N = 12 and 20 |
| spur_nominal_dbc | worst spur of the nominal sample |
| spur_seed_dbc | worst spur of the seeds (not printed with `--no-mismatch`) |

Each sample prints a progress line with the static phase offset at the detector's inputs, the residual net charge and the drift it gives, the ripple, the spur, the number of runs and their CPU time.

## Trim

The bench first finds what the search and the trim would set at each N. It runs the model's ring fit band by band (model/decks/ring.sp with the fit's own step rules, `model.fit.RingBands`), but only for the band that the search keeps and the next slower one. Because the bands slow as the code rises, the successive-approximation search keeps the highest band that still runs at N·250 MHz or faster at tap 7, which `model.fit.Fit.band_bracket` finds from a band predicted by the bands already run. With the committed fits in tests/cases it runs four or five bands of sixteen (8, 13, 12, 5 and 4 at tt), and it gives the band of `model.dynamics.search_band` at every N and corner (tests/test_spur.py). The counts come from `trim_count`. The pump code is K_TRIM·N/ΔC, rounded and limited as the trim does, with K_TRIM read from rtl/crebs_trim.sv and checked against rtl/crebs_ctrl.sv. The locked vtune is where the chosen band runs at N·250 MHz, and the ring's gain K is the fitted band's slope there, in Hz/V at the output.

The taps are the hold divider's design values, (0.26 + 0.18·k/7)·vdd/0.70, because crebs_hold is not among the bench's cells. With the committed fits in tests/cases, the fitted taps and the design taps give the same band, counts and code at N = 12 and 20 at every corner.

| Corner | N = 12: band, counts, code, vtune, K | N = 20: band, counts, code, vtune, K |
|---|---|---|
| tt | 12, 199 and 162, 23, 0.4072 V, 3.586 GHz/V | 4, 320 and 263, 25, 0.4385 V, 5.050 GHz/V |
| ss | 10, 193 and 167, 33, 0.4112 V, 2.417 GHz/V | 1, 345 and 301, 32, 0.3261 V, 4.427 GHz/V |
| ff | 15, 199 and 154, 19, 0.4332 V, 3.955 GHz/V | 6, 328 and 258, 20, 0.4395 V, 6.310 GHz/V |

These are the same on both pump revisions below, because the ring's bias path did not change.

## Deck

```
 pulse --[inv]-- ref --+    +-----------+ up, upb  +-----------+        +-----------+
                       +--->| crebs_pfd |--------->| crebs_cp  |--vtune-+ crebs_lf  |
 pwl ----[inv]-- fb ---+--->|           |--------->|           |        | R, C1, C2 |
                            +-----------+ dn, dnb  +-----------+        +-----------+
 clr, 1 kOhm ------------------^              ^  ^         ^
                                        en, code  ib_pump  |
                                     (1 kOhm)   +-----------+
                                                | crebs_bias |--ib_ring, 15 pF
                                                +-----------+
```

benches/decks/spur.sp drives ref and fb from a pulse source and a PWL source, each through a two-fin bench inverter, with 25 ps source edges. The divider's output stays high for four ring cycles (16 ns/N), as the counter's terminal count does. The clear is released half a nanosecond before the first edges, the pump is enabled and its code set through 1 kΩ, and vtune and vc1 start at the locked vtune. The step guard of the loop bench (benches/behavioural/crebs_step_guard.va) bounds the time step to 2 ps from 20 ps before each rising edge at the detector's inputs to 150 ps after it, and to 4 ps on to 600 ps and around each falling edge. Elsewhere the step is 100 ps. A 6 ps bound stopped the run at a falling reference edge at ff, and an 8 ps bound 212 ps after a rising one.

A short run at each trim takes the nominal sample's operating point, and every later run holds the detector's nodes and the other nodes at a rail at those values while ngspice solves its own operating point (doc/notes/detector-floating-nodes.md).

## Static phase offset

The net charge of a cycle is the change of C2·v(vtune) + C1·v(vc1) between quiet instants a quarter period ahead of each reference edge, so no probe sits in the IP. The bench finds the offset by count:

1. The nominal sample runs a start-up cycle at offset 0, then one cycle at 0 and one 4 ps later. The line through the two charges gives the null. The step is small, because a cycle's net charge disturbs the pump's replica loop and so the next cycle's charge.
2. A seeded sample starts from the nominal null and steps by the nominal slope, because its null can lie tens of ps away, beyond the kink where the divider's edge passes the reference's. At its second N it starts instead from its own null at the first N, moved by the nominal null's change between the two N, and steps by its own slope there, scaled by the nominal slopes' ratio (`seed_start`). The same devices set a seed's offset at both trims, so this start lies nearer the null for most seeds.
3. A final run is one start-up cycle and one ripple cycle at the null. Its residual charge passes when it is 10 aC or less, or when its largest possible fundamental, 2|q|/T·|Z(250 MHz)|, is at most 20% of the ripple.
4. Otherwise the final run becomes a point of the search. Once the charge has been seen on both sides of zero, the line through the two points nearest the null from either side gives the next offset, and where that line would land within a tenth of the bracket of one end, the bracket is halved instead. Until then, the latest point and the earlier one nearest it give the line. A bracket narrower than 0.5 ps ends the search, and the final run with the smallest residual stands. The bench fails after twelve final runs. Six were not enough for seed 3 at N = 20 at ff with the degenerated pump and the matched detector outputs (`python3 -m benches.spur --corner ff`, schematic): its charge rose from -164 aC a cycle at 7.4 ps to +36 aC at 13.3 ps, so steeply that the line through the bracket's ends fell past a tenth of the bracket three times in a row and the bracket was halved instead, and the sixth run still left 99% of the ripple. Halving a 6 ps bracket to 0.5 ps takes four more runs.

A start predicted from each seed's own up and down currents was tried and left out. It took the currents from a DC run of the model's pump deck under the seed at the trimmed code and locked vtune, and the charge as Iup·(tr + delay) - Idn·(tr + lead) with the nominal reset width (56 ps at tt). It put seed 1 at N = 12 (20.47 µA up, 16.95 µA down) at -16.1 ps, where the null lay at -61.6 ps, and seed 2 at N = 20 (28.01 and 30.94 µA) at +2.6 ps against +54.1 ps, so it saved no run and added a DC run a sample (`python3 -m benches.spur --corner tt` with the prediction, schematic, stopped after three seeds). The DC currents' mismatch explained 22% of seed 1's charge with the edges together and 11% of seed 2's. The rest is likely the switching and the detector's own mismatch, which the DC run does not see, but that was not simulated apart. The currents did give the slope of the seed's charge within about 10%.

The floor and the bracket are needed because the charge can step by tens of aC within a fraction of a picosecond where the two edges nearly meet. Seed 8 at ff, N = 12, on the cells of 514b317 gave -8.7, -4.9, +20.2 and +23.6 aC at -1.61, -1.56, -1.44 and -0.98 ps, so a ripple of a few µV can't be nulled to within 20% there. Such a sample's spur, -80 dBc or lower in every run below, can read up to 6 dB low, because a residual of up to 93% of its ripple was accepted.

## Ripple and spur

The ripple's fundamental A1 is the 250 MHz bin of a DFT over the ripple cycle, sampled at 1 ps after the line through the cycle's two ends is removed. The spur is 20·log10(β/2) with β = K·A1/(250 MHz).

## Results

The first two sets come from `signoff sim signoff/crebs.toml spur --corner CORNER`, schematic. The first set ran on the cells of commit 514b317 (the pump and bias before the degenerated revision), in a copy of that commit with the spur bench's files, because the working tree's cells were being revised. The second set ran on commit 2ebd96c, with the degenerated pump and bias. Of the ff run of that set only the worst spur and the largest offset were kept. The third set is the CI run of commit 13c592a on a clean clone, whose detector has the driver-sized first inverters of the inverted outputs. CPU is the bench's own count, and it depends on the machine's load: the second set ran with a load average of 10 on 8 cores.

| Cells | Corner | spur_dbc | spur_nominal_dbc | spur_seed_dbc | Largest static offset | CPU |
|---|---|---|---|---|---|---|
| 514b317 | tt | -66.6 | -80.7 | -66.6 | 82.9 ps (seed 6, N = 12) | 532 s |
| 514b317 | ss | -64.9 | -83.6 | -64.9 | 81.0 ps (seed 6, N = 12) | 605 s |
| 514b317 | ff | -58.0 | -82.4 | -58.0 | 99.3 ps (seed 6, N = 20) | 633 s |
| 2ebd96c | tt | -74.6 | -80.0 | -74.6 | 25.1 ps (seed 8, N = 20) | 981 s |
| 2ebd96c | ss | -74.7 | -83.3 | -74.7 | 30.7 ps (seed 8, N = 20) | 796 s |
| 2ebd96c | ff | -73.2 | not kept | not kept | up to 42 ps | not kept |
| 13c592a | tt | -77.1 | -82.7 | -77.1 | 21.4 ps (seed 8, N = 20) | 1132 s |
| 13c592a | ss | -73.4 | -89.4 | -73.4 | 28.1 ps (seed 8, N = 20) | 810 s |
| 13c592a | ff | -76.2 | -78.8 | -76.2 | 30.2 ps (seed 3, N = 12) | 1531 s |

The nominal sample's static offset is -1 to -5 ps at the detector's inputs, and its ripple 5 to 12 µV.

The working tree of commit dfb14d2 carries the pump and bias of 514b317 again (commit 7c04c69). On it, `python3 -m benches.spur --corner tt` gave spur_dbc -66.59 dBc, spur_nominal_dbc -80.71 dBc and spur_seed_dbc -66.59 dBc in 935 CPU-s (seed 4, N = 20, is the worst). With the bands and seed starts described above it gave -66.65, -80.68 and -66.65 dBc in 793 CPU-s. Both ran while other simulations loaded the machine to about 7 on 8 cores. The worst seed's spur moved by 0.06 dB because its final run accepted a different residual (-4.7 aC before, 0.3 aC after), well inside the 20% residual share that the search accepts.

## Spur and the pump's mismatch

A seed's spur follows its static phase offset, and the offset follows the up and down currents' mismatch. On the cells of 514b317 at tt the ripple grew by about 2 µV for each percent of the trimmed code's mismatch, from 3 to 9 µV near 0% to 46 µV at 28% (seed 4, N = 20, -66.6 dBc), and the static offset by 2 to 5 ps for each percent. The row's -35 dBc needs 1.76 mV of ripple at N = 20 and tt, so on that slope it would take several hundred percent of mismatch, beyond the 200% that the figure can reach. The spur row therefore puts no useful bound on pump.seed_match_pct. The bound should come from the static offset instead, which must stay well inside the detector's 150 ps flag threshold, and from the trim's share of the bandwidth budget.

## Limits

- vtune carries the filter alone. The ring's tuning gate (Ntune, 90 fins at 84 nm) adds capacitance to C2 and would lower the ripple somewhat.
- The supply is ideal, so no ripple couples through it.
- The taps are the hold divider's design values (see Trim).
- A residual under the 10 aC floor leaves the spur of a quiet sample uncertain by up to about ±3 dB.
- The bench needs 8 to 16 CPU-minutes a corner on this machine, over the 8 that its budget allows (see the table above and the note on CI time).

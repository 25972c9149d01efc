# Mismatch draws by instance path

Each FinFET of the cells gets a threshold shift (delvtrand) of 15 mV sigma that depends only on the seed and the device's own instance path, hierarchy included (for example `xcp.xsw3.np` or `xpfd.xlk.xt1.nn`). The shift is the inverse normal of the first 64 bits of SHA-256 of `seed:path`, written into the netlist as a number, so that ngspice draws nothing itself.

A seed folder (spice/mismatch.py) holds the unvaried units of the cells and a marker with its seed. Each run there reads in the deck's local includes, copies every subcircuit instance that holds a cell's FinFET under a name of its instance path, and gives each FinFET line of the copy its shift. The testbench's own devices (drive inverters, fixtures) are not varied. Because the draw follows the path, you can add, remove or reorder any device without moving another device's draw, every instance of a shared subcircuit draws apart, and two benches that name an instance alike (xbias and xcp in the pump, spur and pump-fit decks) give it the same draws. New devices no longer need to be placed last in their cells. The tests in tests/test_mismatch.py cover a device added to one cell, two instances of one subcircuit, a repeated seed and the draws' sigma.

The earlier scheme wrote `delvtrand={agauss(0,0.015,1)}` on every FinFET and let ngspice draw in the order in which it expanded the netlist, from `.option seed`. Adding a device moved the draw of every device after it, and three crossing mends were judged on moved draws rather than on the circuit (design review R39).

## Seeded rows on the new draws

The figures below come from the vco, pump, spur and model benches at each corner on commit 6256c34, which changes the draws and nothing else (schematic, eight seeds, run one bench at a time on each of two cores while the machine also carried other work at a load average of 6 to 10). The old figures are those of the CI run of commit 47ba1ea. The model's seed rows take each seed's pump current from the pump fit's deck, whose instances now draw as the pump bench's do.

| Row | Limit | tt old, new | ss old, new | ff old, new |
|---|---|---|---|---|
| cover_low_seeds (GHz) | ≤ 3.0 | 2.37, 2.48 | 2.23, 2.30 | 2.58, stopped |
| cover_high_seeds (GHz) | ≥ 5.0 | 7.26, 7.23 | 5.91, 5.95 | 9.19, stopped |
| bias_start_error (%) | ≤ 0.5 | 0.16, 0.093 | 0.21, 0.165 | 0.16, stopped |
| bias_drift (%) | ≤ 2.5 | 0.71, 0.68 | 1.41, 1.37 | 0.27, stopped |
| pump_spread (%) | ≤ 5 | 2.64, 4.11 | 2.60, 3.49 | 2.70, stopped |
| pump_seed_match (%) | ≤ 20 | 9.9, 11.0 | 11.0, 12.4 | 9.7, stopped |
| reference_spur (dBc) | ≤ -35 | -75.7, -72.4 | -75.9, -73.1 | -75.7, -69.2 |
| bandwidth_seeds_low (MHz) | ≥ 5.6 | 7.60, 7.10 | 6.79, 6.51 | 8.28, 7.71 |
| bandwidth_seeds_high (MHz) | ≤ 10.4 | 9.35, 9.19 | 8.41, 8.20 | 9.01, 8.93 |
| phase_margin_seeds (°) | ≥ 55 | 61.0, 61.2 | 60.3, 60.7 | 60.2, 60.0 |

Two runs at ff stopped on the new draws, each on an operating point:

- The oscillator bench's settled run of seed 1 at code 0 found no transient operating point (trouble with node en), after the repeat with en at vdd. This is the start of the run through dynamic nodes, not the ring.
- The pump bench's trim DC run of seed 8 found no operating point (trouble with node xbias.enb) after seeds 1 to 7 had run. It is the same kind of stop as seed 3's run with slow passives on fast transistors, which the pump's mid-rail switches caused (design review R33).

The oscillator's stop was traced in copies of the failing deck (ff, seed 1, code 0, schematic). The same deck ran with `rshunt=1e11` and with `uic`, and stopped with more gmin and source steps and with the gear method. An operating point of the same deck found no solution with a 1 TOhm shunt, and between 10 and 100 GOhm only ib_ring and the bias cell's amplifier nodes moved (0.40 mV and 0.15 mV). At ff and -40 °C the filter node and the bias cell's off stacks leak so little that their levels are nearly undefined, and the search for an operating point then turns on the draw. The settled deck now ties every node to ground through 100 GOhm, as the pump's DC decks already did, which moves ib_ring by about 0.04 mV (from the 10-to-100 GOhm step). With it, the oscillator bench at ff on commit 1d7528e merged with the pump, hold divider, detector and held-start changes and this mend (schematic) met every row: cover_low_seeds 2.73 GHz, cover_high_seeds 9.10 GHz, bias_start_error 0.119% and bias_drift 0.265%. The pump bench at ff ran through on that tree with the pump's transmission gates (pump_spread 4.18%, pump_seed_match 10.73%). The moves of pump_spread (2.6 to 4.1%) and of the spur are within what eight seeds show: with eight draws the spread's own estimate has a relative standard error of about 27%.

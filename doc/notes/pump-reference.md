# Pump reference amplifier

The pump reference is set in crebs_bias. An amplifier holds the drain of sixteen degenerated pump units (the stack) at ref, half the supply, across rpump, and its output is the gate line ib_pump of every pump unit in crebs_cp. Two failures were met while building it.

## Supply current with the bias disabled

With en low, the first cut drew 14 µA at tt from the bias cell's supply (scratch operating point of crebs_bias and crebs_cp with both enables low, schematic). ib_pump sat at 0.59 V instead of vdd.

The cause was a path through the amplifier. Npumpoff pulls ib_pump to vdd while the cell is disabled, and ref and x both fall to 0 V, so every input device is on. Current then flowed from ib_pump back through Ninb into the tail node, on through Nina into the diode load and its resistor, and the load's gate opened Nldb, which pulled ib_pump down in turn. Switching the tail off does not break this path.

The load resistors now return to a shared foot, which Nloadfoot opens while the cell is disabled. The same deck then gave these supply currents with both cells disabled. Note that the deck ties every node to ground through 1 GOhm to reach an operating point with the cells off, and those resistors alone account for up to about 0.3 µA.

| Corner | crebs_bias, µA | crebs_cp, µA | Both cells before the revision, µA |
|---|---|---|---|
| tt | 0.49 | 0.19 | 0.57 |
| ss | 42.96 | 0.40 | 43.13 |
| ff | 0.22 | 0.18 | 0.29 |

The 43 µA at ss was drawn by the bias cell before the revision as well, so it does not come from the pump reference. It is most likely the leakage of the wide slvt devices of the ring's start-up boost at 125 °C, but this was not traced.

## Operating point at ff

After the change of up and down between the two DC sweeps of the steady-current deck (benches/decks/pump_dc.sp), the first point of the second sweep failed at ff in some seeds. Dynamic and true gmin stepping, source stepping and the transient operating point failed in turn, and ngspice stopped with "Timestep too small; vfix = 0.2: trouble with node xbias.enb". With an ideal source on ib_pump the same seed converged, so the solve failed in the bias cell's loop, and small changes to the netlist moved the failure from one seed to another. The same happened in the model's per-seed pump runs (model/decks/pump.sp at ff, seed 7).

Both decks now give ib_pump and x (the top of rpump) a nodeset near their levels (0.45 vdd and 0.5 vdd), and the steady-current deck ties every node to ground through 100 GOhm as the pump fit deck already did. With both, every sweep of the pump bench, the pump fit and the faulted pump fit converged at tt, ss and ff, and the model's per-seed pump runs converged at ff for all eight seeds at four points without a rerun.

Decks that simulate crebs_bias with crebs_cp from an operating point (benches/decks/spur.sp, benches/decks/jitter_pump.sp) may need the same nodeset.

Both failures are schematic failures. No layout exists.

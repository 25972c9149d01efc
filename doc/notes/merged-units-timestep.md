# Spur probe at ff stopped with the units merged

Nominal runs simulate each group of identical FinFET units on the same nodes as one instance with `m` set (spice.merge_parallel), which cut the loop, model and pump benches by a quarter to a third at tt. The first clean-clone CI run with it, on commit 287a70d (05:12 to 06:02 on 2026-12-22), ended SIGNOFF FAIL with 47 of 52 spec items passed. The spur bench at ff stopped in its nominal probe at N = 20: ngspice gave "Timestep too small; time = 1.8142e-09, timestep = 1.25e-22: trouble with node xbias.enb" and exited 1. Every other bench point passed, the four flow rows stood in the pending list, and the spec check took 2720 s.

## Cause

The probe's deck, run again in a copy of the run folder, stopped at the same time point on the merged netlist and finished its 12.02 ns on the netlist with every unit (`ngspice -b probe.sp`, with `cells.units.spice` in place of `cells.spice`). The two netlists describe the same circuit, and sixteen one-fin units against one instance with `m=16` give the same drain current to six digits (tests/test_spice.py). The merged netlist has fewer devices and so fewer terms in each node's sum, and nothing else differs between the two. Where inside the solver the step collapses was not traced. The node that ngspice names, the bias cell's enable inverter output, is held low throughout the probe. The same bench passed with the units merged at tt and ss in that run, and at every corner in the wire-load run of commit 5ac4d7d at 0.30 fF.

## Fix

A nominal run that fails on the merged units runs once more on the netlist with every unit (spice.simulate_units_on_failure), keeps the failed log as NAME.merged.log and says so in the bench's progress. Its figures are then those of the unit netlist, as before the merge. A run that fails on both netlists still fails, and so do a time-out and a failed mismatch seed, whose folder holds only the unit netlist. The probe of the failed run, run this way, gave its 12.02 ns on the second run.

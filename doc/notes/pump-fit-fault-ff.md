# Pump fit aborted under the pump DAC fault at ff

## What failed

The model's pump fit (model/decks/pump.sp, on the schematic) sweeps vtune in 50 mV steps from 0.05 V to within about 50 mV of vdd, once with up on and once with down on, for ten pump codes. Under the planted pump DAC fault (pump_dac_bits_swapped) the model bench stopped in this fit at ff in the sign-off run of commit 9e06e89, so the fault was not caught at that corner (CI time, Whole run). The failure can be reproduced on a copy of commit e52d230 with the fault applied:

```
python3 -m model.fit --corner ff --parts pump --write fit.json --folder FOLDER
```

Code 16, which the fault turns into the 32 units of bit 5, aborted in the down sweep at vfix = 0.10 V. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point failed in turn, and ngspice ended with "Timestep too small; vfix = 0.1: trouble with node xbias.enb" and "dc simulation(s) aborted".

## Cause

The step from 0.05 V to 0.10 V is too long for a plain Newton solve near the low rail, where the down DAC leaves triode and the replica amplifier swings vbn by about 47 mV. At 50 mV every code needed a rescue by gmin stepping at that step of both sweeps, on the product as well (four rescues a code, two of them for the first point of each sweep). The rescue is marginal. The faulted code 16 and the product's code 32 are the same circuit with two code lines renamed, and they gave the same currents to five digits wherever both converged, yet only the faulted one aborted, so the node order decides whether the rescue succeeds. On the product with the filtered ring bias (crebs_bias driving ib_ring, 15 pF on ib_ring in the deck) the same faulted run happened to finish at 50 mV.

The node named in the report is only the first node that fails the convergence test. enb is a static logic node of the bias cell.

## Fix

The fit now sweeps at 10 mV and keeps every fifth point, so the fitted grid is unchanged. In every run at 10 mV (tt, ss and ff, all ten codes, the product and both faulted trees) only the first point of each sweep needed a rescue. Note that this first point, solved from the nodeset on the dump node, still needs dynamic gmin stepping at either step. A sweep that still aborts ("dc simulation(s) aborted" in the log) is run again at 2 mV, and the fit says so in its progress. Any other failure, or an abort at 2 mV, ends the fit. The sweep files of each run are removed before it starts, so a run that writes none can never be read from an earlier code.

The finer sweep moved the fitted currents of the product by at most 0.09% (any code from 1 to 63, 0.20 to 0.50 V) and the DAC step by at most 0.013%, within the solver's tolerance.

## Runs

Here the product is the design with the filtered ring bias. Each run is `python3 -m model.fit --corner CORNER --parts pump`, one ngspice at a time on a shared machine, so the CPU times scatter by about a third.

| Tree | Corner | Sweep step | Result | CPU-s |
|---|---|---|---|---|
| commit e52d230 with the fault | ff | 50 mV | aborted at code 16 | 80 |
| commit e52d230 with the fault | ff | 10 mV | finished | 32 |
| product with the fault | ff | 50 mV | finished | 74 |
| product with the fault | ff | 10 mV | finished | 48 |
| product | ff | 50 mV, then 10 mV | finished, largest change 0.031% | 79, 52 |
| product | tt | 50 mV, then 10 mV | finished, largest change 0.085% | 52, 55 |
| product | ss | 50 mV, then 10 mV | finished, largest change 0.089% | 39, 34 |

The whole model bench on the product with the fault (`python3 -m benches.model --corner ff`, model with the RTL) then gave bw_max_mhz = 14.49 and bw_min_mhz = 14.29 against the 10.4 MHz limit, so the fault is caught at ff, for 432 CPU-s in all. The whole bench was not run on commit e52d230 with the fault.

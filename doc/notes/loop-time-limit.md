# Loop run stopped by a wall-clock limit

## What failed

The loop bench at ff (`python3 -m benches.loop --corner ff`, schematic, 400 ns run) stopped with "ngspice ran past 3600 s" while the machine also ran a whole sign-off. The same bench at ss, started at the same time, finished in 3281 CPU-seconds and settled in 172 ns.

## Cause

The ngspice runner killed any run after an hour of wall-clock time. A whole transistor loop needs 47 to 55 CPU-minutes, so on a loaded machine its wall-clock time passed the hour and the result depended on the load rather than on the circuit.

## Fix

The runner sets no time limit of its own. Each bench is bounded by the minutes that signoff/crebs.toml gives it (90 for the loop). The loop run was also shortened from 400 ns to 340 ns, which still leaves about 40 reference cycles after the 172 ns settling seen at tt and ss, twice the 20-cycle hold.

# Operating point of the closed loop

## What failed

With the transistor detector, pump and bias in the loop deck, the operating point that precedes the transient failed (`Transient op failed, timestep too small`) after gmin and source stepping. With every block on transistors it failed the same way, after singular-matrix warnings on the ring's gate-capacitor devices (benches/decks/loop.sp at tt, schematic).

## Cause

Three things add up:

- The detector's flops hold their state on pass-gate latches, which have no DC path while the gates are off.
- Forcing both filter nodes with `.ic` leaves the 6.3 kOhm resistor between two forced nodes, and the solver did not converge with that and the latches together.
- The ring's DC solution is its metastable point, and its large gate-capacitor devices have internal nodes with no DC path of their own.

`rshunt=1e11` with `noopiter` and `.ic` on vtune alone solved the first two, but not the third.

## Fix

The loop deck starts with `uic`, as the oscillator bench does. The `.ic` line sets vtune and vc1 to the preset and gives the ring (xtop.xvco.n1 to n3) a lopsided start. The pump and the bias start from their own operating point (see the note on the pump's start-up). Every other node starts at 0 V. The ring takes about 10 ns to settle, which the calibration run covers, because the divider is released at 1 ns in both runs and the frequency is read only after 8 ns. The ring reached 4.989 GHz over 1 to 3 ns and 4.9997 GHz over 10 to 20 ns in a 20 ns open-loop piece at tt, before the pump preset (schematic).

Note that the `.ic` line names the ring's internal nodes. If you rename them in crebs_vco, change the loop deck too.

Since the held start (note Held start of the transients), the logic of crebs_top no longer starts at 0 V with the supply up. The bench first ramps the supply from 0 V over 2 ns with the detector's clear and the divider's reset held, and every loop run then starts with the logic's nodes at the end of that run.

# Detector's operating point under mismatch at ff

## What failed

The spur bench's first runs at ff (`python3 -m benches.spur --corner ff`, schematic, cells of commit 514b317) stopped at seed 2, N = 20 (pump code 20), because ngspice found no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, after 6237 Newton iterations. The same sample at tt and ss, and the nominal sample at ff, solved. Raising itl1 to 500 let seed 2 solve by chance, and rshunt, reltol, abstol, vntol and more gmin or source steps did not.

## Cause

While the clear is held, the reference, divider and start flops of crebs_pfd leave nodes between two devices that are both off: ua, uc, da, dc, sa and sc. Their voltage is set by leakage alone (22 to 28 mV at ff), so the Jacobian is nearly singular there, and with mismatch on the detector's devices the homotopies lose those nodes. Without the detector, the bias and pump of the same sample solved in 944 iterations. This is a property of the schematic that only the simulator sees, because in the loop the clear is released before the first comparison and every comparison drives these nodes. It is not a fault of the detector.

## Fix

The spur bench now takes the nominal sample's operating point at each trim from a short run, and every later run holds the detector's nodes and every other node within 1% of vdd of a rail at those values (.ic) while ngspice solves its own operating point. A floating node keeps the held value until the first comparison, and a node at a rail does not move with mismatch. Seed 2 at ff then solved in 659 iterations. Holding only the nodes at a rail had left the nominal sample's cycle charges at ff unchanged (44.80 and 46.34 aC against 44.79 and 46.34 aC unheld, N = 12 at zero offset), but it did not make seed 2 solve. Any other bench that starts crebs_pfd from its operating point under mismatch at ff can meet the same failure.

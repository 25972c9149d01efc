# Step guard of run A

## What failed

Run A (benches/decks/loop_a.sp at tt, schematic, fitted ring and divider stand-in with the bias, detector, pump, hold divider and filter on transistors) stopped with "Timestep too small" at every step cap from 8 to 50 ps, always within a few tens of picoseconds after an edge at the detector's inputs. The report named the node `ref` each time. A copy with the detector alone, driven by two pulse sources, stopped the same way at caps of 5 to 50 ps, and at 5 ps it passed only once its outputs carried 1 fF each.

| Deck (tt) | Cap | Result |
|---|---|---|
| loop_a.sp, 40 ns | 4 and 6 ps | finished, no rejected points |
| loop_a.sp, 40 ns | 8, 10, 15 ps | stopped at 5.03, 5.03 and 1.81 ns |
| loop_a.sp with trtol 0.2 to 1, gear, itl4 = 100, 2 fF on ref | 50 ps | stopped between 1.8 and 5.3 ns |
| detector alone, 1 fF loads | 5 ps | finished |
| detector alone, 1 fF loads | 20 and 50 ps | stopped at 5.03 ns and at 16 ps |

## Cause

A step that spans the switching of the detector's dynamic flops (a few ps each) fails to converge. ngspice then cuts the step by 8 and tries again, but it does not restore the node voltages of the last accepted point, so the next Newton solve starts from the last iterate of the failed one. The OSDI devices evaluate at those node voltages as they are (ngspice's built-in devices start from values predicted from their own state). Once the BSIM-CMG instances have seen a diverged iterate, no step converges, the step falls to 1e-23 s, and the run ends. Every stop in the table fits this: the step was cut from its normal size straight down to 1e-23 s without one accepted point. The node named in the report is only the first node that fails the convergence test. One failed Newton solve is therefore enough to end any run with FinFETs, which is why the whole-loop deck needs its 4 ps cap everywhere.

## Fix

Run A bounds the time step near every edge at the detector's inputs and leaves it at 50 ps elsewhere. A small Verilog-A module, benches/behavioural/crebs_step_guard.va, is placed inside the ring and divider stand-in. It reads the stand-in's divider phase and the reference schedule (tref and the period) and calls `$bound_step` with these bounds:

| Stretch | Bound |
|---|---|
| 20 ps before a rising edge at either input until 150 ps after it, where the detector compares | 2 ps |
| 150 to 600 ps after a rising edge, while the flag timer recovers | 4 ps |
| 20 ps before a falling edge until 150 ps after it | 4 ps |
| elsewhere | 50 ps, and never past the start of the next stretch |

The bench builds the module with openvaf in the run folder at every run, and a missing openvaf fails the bench.

The guard reached this form in two corrections. The first guard closed its window 350 ps after a rising edge. At ss it stopped run A at 33.6 ns, 375 ps after a reference edge, because the detector's flag timer recovers for longer there: in a 4 ps run of the same deck at ss, tick and the start flop's clear switched until 403 ps after the reference edge and the timer node moved until 439 ps. The window is now 600 ps.

The second guard held 4 ps through every window. Against a run at a uniform 2 ps cap at ff (`python3 -m benches.loop --corner ff --check-cap`, build/work/loop/cap_ff, on the working copies of crebs_bias and crebs_vco that were being redesigned at the time), its per-cycle errors differed by up to 2.49 ps, over the 1 ps that run A must hold. In the guarded run the error stopped near 3.3 ps for about 20 cycles and then fell to -0.7 ps within five, where the 2 ps run decayed smoothly to 0.3 ps. The earlier ff run A (build/work/loop/ff) showed the same stall. The likely cause is that with the reference and divider edges a few ps apart, a 4 ps step resolves the difference of the pump's up and down pulses too coarsely. A copy of run A at ff with a 2 ps bound throughout the windows decayed smoothly to 0.1 ps like the 2 ps run, for 468 CPU-s instead of about 300, so the guard now takes 2 ps only where the detector compares. With these bounds on the revised ring, run A differed from a uniform 2 ps run by 0.055, 0.046 and 0.079 ps at tt, ss and ff (`python3 -m benches.loop --corner CORNER --check-cap`, schematic), for 350 to 451 CPU-s a run.

With the first guard, the 40 ns piece of run A finished at tt in 31 CPU-s (2865 points), where a uniform 4 ps cap needs about 100 CPU-s. The stand-in's divider edge was also moved from a fraction of 0.5 of its phase to 0.25, because with a duty cycle of 0.5 the falling edge met the wrap of the fractional phase and the run stopped at that instant.

Note that the same Newton restart explains the "Timestep too small" stops of the model's detector and divider fit decks. Any deck with FinFETs needs a step small enough that no Newton solve fails.

# Pump start-up in the loop run

## What failed

The first whole-loop run at tt (benches/decks/loop.sp, schematic, with the hold divider as a stand-in) locked, but the first 12 reference cycles after the 0.25 ns step went the wrong way. The divider led the reference, yet vtune rose by 8 mV over 30 ns and the phase error grew from -250 ps to -484 ps before the loop turned it round. The settle time was 240 ns against about 170 ns for the same step with the pump and detector on transistors and the oscillator as a stand-in.

## Cause

The loop deck starts with `uic`, so every node of the pump began at 0 V. The pump's replica amplifier drives its 0.5 pF compensation node (vbn, the gate line of the down DAC) from a 2.5 uA tail, so it slews at no more than 5 mV/ns and needs about 60 ns to reach its operating point of 0.29 V. Until then the down DAC carries too little current and every comparison leaves a net up charge on the filter. The dump node (0.5 pF, fed only by the difference of the two DACs) is slow for the same reason.

In the chip the pump's bias runs for the whole band search and trim before the loop closes, so this is a start-up artefact of the testbench, not a fault of crebs_cp.

## Fix

Before the calibration run, the bench solves the operating point of crebs_bias and crebs_cp alone with vtune held at the preset and the detector idle (benches/decks/loop_preset.sp). It writes every node of both blocks into preset.spice as `.ic` lines under their crebs_top names, and the loop deck includes that file. The pump and bias then start settled, and only the ring and the logic start from 0 V.

With the preset, the same run with every block on transistors settles in 172 ns, and the phase error falls from the first cycle on (-250 ps, then -217 ps and -174 ps).

The held start (note Held start of the transients) keeps this preset. A supply ramp in the run itself would start the pump from 0 V again, and in a copy of run A's deck ib_pump and vbn then took 140 ns and dump more than 250 ns to settle.

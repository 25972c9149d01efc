# Phase flag in the detector

## Flag stuck high after a short comparison

The first flag timer delayed the comparison-active signal (up or dn high) through four stacked long-channel inverters and clocked the sampling flop with the delayed edge. In the phase flag run of the pump bench (benches/decks/pump_flag.sp, tt, schematic) the zero-error comparison that followed a -1 ns error read lk high, so the bench counted one wrong read.

The cause is that a comparison with almost no phase error keeps up or dn high for only the reset width plus the error, about 70 ps at tt. The slow inverters filtered that pulse away, so the sampling flop saw no clock edge and kept the previous comparison's result.

The fix holds the start of each comparison in a flop of its own (the same six-transistor cell as the detector flops, clocked by the comparison-active signal). Its output stays high until the timer has fired and clears it, so the timer always sees a long pulse. Keep this arrangement if you change the timer: any delay element that is slower than the shortest comparison will swallow it.

## Threshold spread over corners

A chain of minimum inverters was measured in a scratch transient at the three corners (schematic). Its delay was 0.75 of tt at ff and 1.39 of tt at ss, which would move a 140 ps threshold to 105 ps and 195 ps and leave almost no margin to the bench's test errors of 100 ps and 200 ps.

The timer is therefore an RC delay made of a resistor {72k*rscale} and the gate capacitance of a 10-fin inverter. The gate capacitance falls at ss and rises at ff, against rscale, so the product stays within a few percent. The thresholds found with a 10 ps error sweep (detector alone, loaded by the steering switch gates, schematic) are:

| Corner | Threshold |
|---|---|
| tt | 140 to 150 ps |
| ss | 150 to 160 ps |
| ff | 140 to 150 ps |

## Bounds at the crossings

The RC timer holds only where passives and transistors move together, as they do at the three corners. At the crossings of the specification's ranges the threshold moved to about 205 ps with slow passives on fast transistors and to about 115 ps with fast passives on slow ones. A timer clamped between two taps of a gate-delay chain held the threshold at every crossing, but it stopped the loop bench's run A at tt and ff, so it was taken out (note Phase flag with passives against transistors). The RC timer has since been replaced by a plain chain of slvt gates, whose threshold follows the transistors alone (note Detector keepers and the lock flag's gate-delay timer).

## Singular thermal node

The first RC timer loaded its node with FinFETs whose drain and source were both tied to a rail. At tt and ss the operating point of the phase flag deck then printed "singular matrix: check node n.xpfd.ntcn#di" (or #t) during gmin stepping, which the bench runner treats as a failure. A FinFET with drain and source shorted leaves the model's internal and thermal nodes without a conductance at the start of the solution.

The load is now an inverter with a spare output. Do not use shorted FinFETs as capacitors in this kit, in circuits or in test decks.

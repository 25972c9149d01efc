# Charge offset of the pump in run B

Run B of the loop bench judges every cycle whose phase error exceeds 20 ps, and the cycle's net charge must lie within 30% of Icp times the error. Every pump so far carried a nearly constant charge per comparison on top of Icp times the error, so a cycle just above 20 ps was the hardest to pass. The bench prints the worst deviation (charge_dev_pct) and the offset fitted over the judged cycles (charge_offset_ps), where a positive offset is charge towards vtune, as from a divider lagging by that much.

## The charge error at ss

With the degenerated pump brought back unchanged, run B at ss (`python3 -m benches.loop --corner ss --runs b`, schematic) gave one charge error. Every cycle carried 0.21 to 0.25 fC more than Icp times its error, an offset of +7.10 ps at the fitted 31.9 µA.

| Cycle | Error | Net charge | Icp times the error | Deviation |
|---|---|---|---|---|
| 7 | -37.1 ps | -0.95 fC | -1.18 fC | 19.8% |
| 8 | -20.4 ps | -0.44 fC | -0.65 fC | 32.7% |

Cycle 8 fails only because its error lies 0.4 ps beyond the threshold. The same run with the later step of the pump reference (the stack's drain copying the steering switch's drop) put that cycle at -19.1 ps, where it is not judged, and passed with 20.4% in cycle 7. At tt the same step gave 29.9% in cycle 7 (-29.8 ps). Neither pump had any margin.

## Where the offset comes from

The run of the later step at ss was repeated with a 0 V source in every path into vtune and vc1: the up and down steering switches, the replica amplifier's inputs, the ring's tuning gate (Ntune), the hold divider's tap switches and its follower. Each path's charge was integrated over the same reference periods as the net charge. That run's offset was +6.66 ps (0.21 to 0.25 fC a cycle).

| Path | Charge a cycle (cycles 3 to 9) | Share of the offset |
|---|---|---|
| Ring's tuning gate, with igcmod = 1 | -0.007 to -0.013 fC | -5% |
| Hold divider's tap switches, into vc1 | +0.002 to +0.004 fC | +1% |
| Replica amplifier's inputs | 0.000 fC | 0% |
| Up and down steering switches | +0.21 to +0.25 fC | 104% |

Leakage into the filter is therefore not the cause at ss, even at 125 °C. The offset is made in the pump's switching. The table gives the edges of cycle 7 (error -31.1 ps), times from the reference edge at the detector, each signal at half the supply and each current at half the fitted 32.3 µA.

| Signal | Rises | Falls | Width |
|---|---|---|---|
| up | 26.4 ps | 107.5 ps | 81.1 ps |
| upb (gate of the up switch) | 111.5 ps | 34.3 ps | 77.2 ps low |
| up current | 35.0 ps | 111.6 ps | 76.6 ps |
| dn (gate of the down switch) | -5.3 ps | 108.7 ps | 114.0 ps |
| dnb | 111.6 ps | 3.8 ps | 107.8 ps low |
| down current | 1.3 ps | 107.6 ps | 106.3 ps |

The up current rose in 4.9 ps (10 to 90%) and fell in 6.8 ps, the down current in 5.8 ps and 10.1 ps. The detector's inverted outputs lagged the direct ones, by 8 ps at the start of a pulse and by 3 to 4 ps at its end, because the first inverter of the inverted path was a minimum device driving the 5-fin output driver. Each steering pair then broke before it made once a comparison:

- At the start of the up pulse, up turned the dump switch off 8 ps before upb turned the up switch on. The up DAC charged p from 0.42 V to 0.59 V in between, and that charge went to vtune when the switch opened. The up charge was 2.634 fC, the fitted current for 81.4 ps, so the current pulse of 76.6 ps carried the charge of the whole 81.1 ps up pulse.
- At the end of the down pulse, dn turned the down switch off before dnb turned the dump switch on, and the down DAC pulled n from 0.29 V to 0.14 V. That charge was drawn from the dump node, not from vtune. The down charge was 3.407 fC, the fitted current for 105.5 ps, 8.5 ps less than the 114 ps dn pulse.

Both make the net charge more positive, together by 0.22 to 0.25 fC, the whole offset. The first pump has the same detector, switches and drivers, which is why it carried nearly the same offset at tt.

## Fix

The first inverter of each inverted output (xub1, xdb1 in crebs_pfd) is now the output driver's size (3 and 2 fins), so the inverted path keeps pace with the transmission gate. In a scratch deck of bias, detector and pump at ss with vtune held at 0.3285 V, the inverted outputs then lagged by -0.7 to +1.2 ps at either edge, p rose to 0.51 V instead of 0.60 V and n fell to 0.20 V instead of 0.12 V, and the charge at zero error fell from +0.07 to +0.11 fC to -0.01 to +0.02 fC.

## Results

Loop bench with the degenerated pump and the matched detector outputs (`python3 -m benches.loop --corner CORNER`, schematic):

| Corner | charge_errors | charge_dev_pct | charge_offset_ps | Judged cycle nearest 20 ps |
|---|---|---|---|---|
| tt | 0 | 18.3 | +4.04 | cycle 7, -26.0 ps |
| ss | 0 | 12.9 | +3.60 | cycle 7, -34.3 ps (cycle 8 at -17.5 ps is not judged) |
| ff | 0 | 4.7 | +1.77 | cycle 6, -37.7 ps (cycle 7 at -17.8 ps is not judged) |

The offset fell from +7.10 ps to +3.60 ps at ss, so a judged cycle just beyond 20 ps would now be about 18% off at ss and 20% at tt, against 36% before. The same runs met the loop's other rows at tt, ss and ff: count_errors 0, gain_error_pct 1.45, 3.47 and 4.67, settle_ns 180, 168 and 164 (run A), model_error_pct 2.79, 2.91 and 3.18 (run A), and power 2.32, 1.51 and 3.69 mW.

## What is left

About half the offset is left at ss. The held-vtune deck shows almost none, so the rest comes from what run B adds, and the run's waveforms point at the dump node. It has no buffer, and every comparison leaves the unmatched part of its pulse on it, so during the step response it moves from 17 mV below vtune (the preset operating point) to 20 mV above it. Each pulse then shares p and n with a node that is not at vtune, and that charge goes to vtune. A buffer that holds the dump node at vtune would remove it. It has not been built or simulated.

## Operating point of the detector fit at ff

With the larger first inverters, the detector fit's transient (model/decks/pfd.sp) failed at ff before its first time point, with "Timestep too small; initial timepoint: trouble with node ref", after gmin and source stepping had failed. Trials of the operating point alone on that deck showed that the failure comes and goes with small changes. With a 1 TOhm shunt on every node it failed at the original one-fin sizes too and passed at 2 and 2 fins. At the driver's size it passed with a 100 GOhm shunt or with a nodeset on the inputs. The deck now gives ref, fb and clr a nodeset at the levels its sources hold at 0 s, and the fit then converged at ff (133 CPU-s in the loop bench). The other decks that solve an operating point with the detector (the pump bench's flag deck and the spur deck) were not changed. The flag deck converged at tt and ff, and the spur deck was not run.

## Loop bandwidth with this pump

The model bench at ss (`python3 -m benches.model --corner ss`, block fits of this tree) gave a bandwidth after trim of 7.16 to 7.98 MHz with a phase margin of 61.0°, and 6.86 to 8.27 MHz with a least phase margin of 60.5° over the pump currents of the eight seeds. Its step_settle_ns was 276, lock_new_us 1.246 and lock_fallback_us 3.478. With the planted fault of the swapped DAC bits applied to a copy of the tree (`patch -p1`), the model bench at tt gave 11.99 to 13.90 MHz, so bandwidth_high fails as it must.

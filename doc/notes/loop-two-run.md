# Loop bench in two runs

The whole transistor loop takes 40 CPU-minutes a corner for a 340 ns run, over the 30 minutes beyond which the specification lets two runs take its place. The loop bench, `python3 -m benches.loop --corner CORNER`, therefore judges the loop in two runs and compares both with the model. Both runs start in lock at N = 20 from the same preset codes and take the same 0.25 ns step, with the reference late on the divider, so the first comparison reads -250 ps. The whole transistor run stays available as `--whole` (`make lock`).

## Fits and presets

The bench first fits the ring, divider, pump and detector at the corner with `model.fit.fit_corner`, by simulation through the same header and netlist as the runs. The presets follow from the fit:

| Preset | Rule |
|---|---|
| Band | code whose fitted frequency at vdd/2 is nearest 5 GHz |
| vtune | where that band runs at 5 GHz in the fit |
| Kvco | local slope of the fitted band at that vtune |
| Pump code | current for an exact 8 MHz crossover with the corner's filter, in units of 1.25 uA scaled by vdd/0.70 and 1/rscale |

## Run A

Run A is crebs_top with the ring, buffer, prescaler, counter and window flop replaced by one stand-in, crebs_ringdiv_model. The bias cell, detector, pump, hold divider and filter stay on transistors. The stand-in looks up the fitted band as a piecewise-linear table of frequency against vtune (2 mV steps, 100 mV either side of the preset), and integrates the frequency less 5 GHz into the ring's excess phase. Its divider phase is the reference phase plus the excess phase over N, taken one fitted divider delay back. fdiv is a tanh of that phase with 10 to 90% edges of 10 ps, driven through 200 Ohm into 5 fF. It carries no 5 GHz waveform.

The detector's flops can't take a 50 ps step while they switch (doc/notes/loop-step-guard.md). A Verilog-A step guard inside the stand-in bounds the step to 2 ps from 20 ps before each rising reference and divider edge until 150 ps after it, to 4 ps on to 600 ps after it and around the falling edges, and lets it grow to 50 ps elsewhere. The bench builds the guard with openvaf in the run folder.

Run A runs 340 ns after an open-loop piece of 12 ns that places the reference. Its figure is settle_ns, the start of the final stretch of 20 reference cycles or more in which the phase error stays within 10 ps of its end value (the mean of the last 20 cycles), counted from the step.

## Run B

Run B is crebs_top wholly on transistors at a 4 ps cap, with the pump and bias preset from their own operating point. An open-loop run of 13.5 ns gives the frequency over the last whole divider period and the first divider edge, the preset is moved onto 5 GHz by Kvco, and the reference is placed 0.25 ns late on the divider. The closed run then ends 10.15 reference periods after the step.

| Figure | Rule |
|---|---|
| power_mw | mean supply power from the step to the end of the tenth cycle, taken while the loop corrects the step |
| count_errors | divider periods, of the ten that start at the compared divider edges, that do not hold exactly N rising edges of out |
| charge_errors | cycles with an error beyond 20 ps whose net charge is of the wrong sign or more than 30% from Icp times the error |
| charge_dev_pct | the worst \|charge / (Icp·error) - 1\| over the cycles beyond 20 ps, in percent (project row charge_deviation, 30%) |
| charge_offset_ps | the constant error offset fitted to those cycles' charge by least squares, charge = Icp·(error + offset), in ps (information only) |

The net charge of a cycle is the change of C2·v(vtune) + C1·v(vc1) over the reference period centred on its reference edge, with the corner's cscale in C1 and C2. That sum changes only by the charge that enters the filter, whatever the two capacitors share through R, so no probe is placed in the IP. Icp is the fitted up current for a late divider and the fitted down current for an early one, at the preset vtune. The charge on the pump's own output capacitance is not counted.

Near 20 ps the deviation is mostly the offset over the error, so a pump whose offset is 6 ps already sits at 30% for a cycle at 20 ps. A positive offset means the pump gives more charge towards vtune than Icp times the error, as a divider lagging by the offset would.

## Model comparisons

The model's response is `model.loop.phase_step_response` from the same band, pump code and vtune, over 80 cycles.

| Figure | Runs | Rule |
|---|---|---|
| model_error_pct | model against run A | `model.compare.agreement_pct` over 60 cycles, each response less the mean of its last 20 cycles |
| gain_error_pct | model against run B | loop gain fitted to run B's ten cycles with the model's fitted loop equations, as \|ratio - 1\| |
| model_error_b_pct | model against run B | agreement over the ten cycles, run B less run A's end value (information only) |

## Results

Every column is from the CI run of commit 6edf600 (`signoff run signoff/crebs.toml`, schematic, revised ring current path, trim constant 71).

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, pump code | 3, 22 | 1, 32 | 5, 17 |
| settle_ns (run A) | 180.0 | 164.0 | 164.0 |
| model_error_pct (run A) | 3.38 | 2.88 | 3.95 |
| power_mw (run B) | 2.310 | 1.507 | 3.679 |
| count_errors (run B) | 0 | 0 | 0 |
| charge_errors (run B) | 0 | 0 | 0 |
| Worst charge deviation (run B, printed) | 29.5% in cycle 7 | 21.5% in cycle 7 | 23.5% in cycle 7 |
| gain_error_pct (run B) | 4.26 | 5.39 | 5.89 |
| model_error_b_pct (run B) | 1.98 | 4.91 | 3.89 |
| cpu_s | 1158 | 1082 | 1193 |
| of which fits, run A, run B | 339, 320, 498 | 287, 336, 459 | 404, 294, 494 |

| Cycle at tt | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Run A (ps) | -249.4 | -215.5 | -173.4 | -133.0 | -97.9 | -68.7 | -44.9 | -25.9 | -10.9 | 0.8 |
| Run B (ps) | -251.4 | -219.8 | -178.3 | -137.8 | -102.3 | -72.8 | -49.0 | -30.1 | -15.1 | -3.6 |
| Model (ps) | -250.0 | -217.2 | -175.1 | -134.2 | -98.2 | -68.2 | -43.7 | -24.1 | -8.7 | 3.4 |
| Run B charge (fC) | -6.87 | -5.97 | -4.78 | -3.62 | -2.63 | -1.79 | -1.12 | -0.60 | -0.23 | 0.09 |

The pump delivers 0.2 to 0.25 fC a comparison more than Icp times the error (28.2 uA at tt), nearly the same in every cycle, which puts its static phase offset near -8 ps. The charge test allows for none of it, so a cycle whose error lies just above 20 ps is the hardest to pass. At tt the nearest cycle (cycle 7, -30.1 ps) is 29.5% off against the 30% limit, in this run as in the run before the ring's revision (29.6%), so the row is met with almost no margin. The model's pump is set by the fitted static currents and carries no such offset.

## Step cap of run A

Once at each corner, outside CI, run A at its own settings is compared with run A at a uniform 2 ps cap (`python3 -m benches.loop --corner CORNER --check-cap --folder FOLDER`). Both runs use the same fit. The figure printed, cap_difference_ps, is the worst difference of the per-cycle phase errors over the whole run, which must stay within 1 ps.

The table gives the runs with the step guard's present bounds (2 ps where the detector compares) on the revised ring (a work folder a corner, schematic). They were made while the preset of ib_ring (see the note on the loop start with the ring's gate filter) was still being mended, which run A's stand-in does not use. The machine was shared, so CPU times scatter.

| Corner | Run A (guard, 2, 4 and 50 ps) | Run A at 2 ps | Worst difference |
|---|---|---|---|
| tt | settle 180.0 ns, 417 CPU-s | settle 180.0 ns, 1609 CPU-s | 0.055 ps over 84 cycles |
| ss | settle 164.0 ns, 451 CPU-s | settle 164.0 ns, 1607 CPU-s | 0.046 ps over 84 cycles |
| ff | settle 164.0 ns, 350 CPU-s | settle 164.0 ns, 1564 CPU-s | 0.079 ps over 84 cycles |

With the guard's earlier bounds (4 ps through every window) on the first ring, the differences were 0.56, 0.26 and 2.49 ps at tt, ss and ff, and the ff run missed the 1 ps limit (see the note on run A's step guard).

# Whole transistor loop against the model

The whole loop on transistors is kept outside CI as `make lock CORNER=...` (`python3 -m benches.loop --whole`). Each run fits the ring, divider, pump and detector at the corner, presets the band, vtune and pump code from the fit as the two-run bench does, and runs crebs_top wholly on transistors for 340 ns at a 4 ps step cap after a 0.25 ns phase step at N = 20. The model's response to the same step (`model.loop.phase_step_response`) is compared with it over 60 reference cycles by `model.compare.agreement_pct`.

The run also fits the pump's charge offset over its settled cycles, the cycles from the settle time to the end of the run. It uses run B's charge measurement (`measure.cycle_charges` over the reference period centred on each reference edge, then `measure.charge_offset`) at the pump currents that run B takes from the fit at the calibrated preset. Every settled cycle is judged, since run B's 20 ps threshold would leave none of them. A positive offset is charge towards vtune, as from a divider lagging by that much, so a loop with no other charge source settles near minus the offset.

Run one corner with `make lock CORNER=...`, which also redraws the plot. `make lock-all` runs tt, ss and ff side by side, one process and one core each, writes each corner's progress to `build/lock/CORNER.log`, prints each corner's figures when it ends, and fails if any corner fails.

## Results

These are schematic runs of the present circuits: the degenerated pump, the detector's matched inverted outputs and the ring bias with its filter bypass. They come from one `make lock-all` on commit f3ef465, which ran `python3 -m benches.loop --whole --corner CORNER` for tt, ss and ff side by side, one core each, on an 8-core machine. When it started, a model bench at tt that was not part of this run was also running. The load average was 1.22, 0.70 and 0.33 at the start, 3.76 five minutes in, about 3.0 from fifteen to twenty-five minutes in, and 1.16, 2.22 and 2.41 at the end.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, pump code | 3, 22 | 1, 33 | 5, 17 |
| Settle time after the 0.25 ns step (ns) | 172.0 | 168.0 | 164.0 |
| Locked supply power (mW) | 2.40 | 1.57 | 3.81 |
| Output frequency over the last stretch (GHz) | 5.00034 | 5.00035 | 5.00031 |
| Model against the whole run, agreement (%) | 2.09 | 3.90 | 4.94 |
| Charge offset fitted over the settled cycles (ps) | +0.59 | +0.34 | -2.15 |
| Settled cycles fitted | 41 | 42 | 43 |
| Pump current from the fit at the preset, up and down (µA) | 28.26, 28.20 | 32.99, 32.86 | 28.96, 28.90 |
| Bench CPU, fits and model included (s) | 1656 | 1601 | 1788 |
| ngspice CPU of the closed-loop run alone (s) | 1384 | 1360 | 1405 |
| Wall time (min) | 27.6 | 26.7 | 29.8 |

The power row's limit of 12 mW applies at tt, where the run drew 2.40 mW. Every corner settled within the 300 ns of the lock_transistors row and agreed with the model within the 20% of the model_agreement row. The closed-loop run's ngspice CPU was read from the process every 10 s while it ran, so it may be up to 10 s low. The whole `make lock-all` took 29 min 49 s of wall time and 5047 CPU-seconds.

At tt the first ten cycles read -252.1, -220.3, -178.1, -136.7, -100.5, -70.4, -46.1, -26.6, -11.5 and 0.3 ps. The model gives -250.0, -217.2, -175.2, -134.3, -98.4, -68.4, -43.8, -24.2, -8.7 and 3.4 ps over the same cycles. The run overshoots to 30.7 ps near cycle 19 and stays within 10 ps of its end value (1.85 ps) from 172 ns after the step on. The error is still falling at the end of the run (0.5 ps in the last cycle at tt, 3.0 ps at ss), and it falls by 10 to 11 ps over the last stretch at every corner. That is why the output frequency reads 60 to 70 ppm above 5 GHz there. At ff the error holds at 1.4 ps over the last 18 cycles.

At ff the detector and divider fits stopped on a time step too small, first on the merged units and then on every unit, and finished at the next step cap (3 ps for the detector, 4 ps for the divider), as the note on model fit runs stopped on a time step too small provides. The preset and the closed-loop runs needed no second run at any corner.

### Charge offset near lock

Near lock the pump's offset is far from the one run B fits during the step response. It is smaller at tt and ss and of the other sign at ff. The same waveforms, measured over their first ten cycles as run B measures its own (`loop.cycle_figures` at the pump currents in the table), give an offset of +4.08, +3.13 and +2.11 ps at tt, ss and ff, a worst charge deviation of 18.5, 11.3 and 7.9% and no charge or count error. Those deviations are the README's run B figures to the digit. Cycle by cycle, the charge over the pump current less the error lies between +3.2 and +4.9 ps over the first fourteen cycles at tt and falls to +1.8 ps by cycle 19, while the loop overshoots. At ss and ff it turns down near the same cycle. Over the settled cycles it lies between -0.4 and +1.3 ps at tt, -0.1 and +1.0 ps at ss, and -3.5 and -1.1 ps at ff, where it holds at -1.8 ps once the error stops moving.

The note on the charge offset of the pump in run B (What is left) puts the rest of run B's offset on the unbuffered dump node, which moves away from vtune during the step response. A smaller offset near lock agrees with that, but the whole run does not record the dump node, so the cause has not been confirmed.

At ff the settled error (1.4 ps) is not minus the fitted offset. Over the last 80 ns vc1 falls by 0.26 µV/ns, about 0.014 fC a cycle, while the output stays on frequency, so the ring's frequency at a given vtune is still rising slowly and the loop follows it. The run does not record ib_ring, and the drift has not been traced.

### Against the first pump and the two-run bench

Against the first pump's runs below, the settle times moved by 4 ns or less, the agreement with the model by 0.03 to 0.62 points, and the locked power rose by about 2%. The pump code at ss is 33 against 32, and the overshoot at tt is 30.7 ps against 28.2 ps.

The README gives run A's settle times as 180, 164 and 164 ns and its agreement with the model as 2.8, 2.9 and 3.2%, so run A lies within 8 ns of the whole run at every corner, and both stay far inside the 20% row. The README's run B power of 2.36, 1.51 and 3.69 mW is the mean over the ten cycles after the step, while vtune is still below its locked value, and it lies 1.5 to 3.5% under the whole run's locked power. The README quotes run B's charge offset as +4.04, +3.60 and +1.77 ps, from the runs in the note on the charge offset of the pump in run B. The first ten cycles of the whole run give +4.08, +3.13 and +2.11 ps, and the settled cycles +0.59, +0.34 and -2.15 ps.

doc/plots/lock_transient.png is the tt run of this section (schematic), drawn with `python3 -m benches.loop --replot build/run/loop/tt/whole --corner tt`.

## Results with the first pump

Each column is one `python3 -m benches.loop --whole --corner CORNER` in a work folder of its own (schematic, the first pump, the revised ring current path with the ring in the loop preset deck, the three corners run side by side at nice 10 on a machine that also ran the CI).

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, pump code | 3, 22 | 1, 32 | 5, 17 |
| Settle time after the step (ns) | 176.0 | 164.0 | 168.0 |
| Locked supply power (mW) | 2.35 | 1.53 | 3.73 |
| Output frequency over the last stretch (GHz) | 5.00032 | 5.00034 | 5.00030 |
| Model against the whole run, agreement (%) | 2.64 | 3.87 | 5.56 |
| ngspice CPU (s) | 3460 | 3349 | 3499 |

At tt the first ten cycles of the whole run read -251.4, -219.8, -178.3, -137.8, -102.3, -72.8, -49.0, -30.1, -15.1 and -3.6 ps, the same as run B of the two-run bench in the CI run, which starts from the same preset. The whole run then overshoots to 28.2 ps near cycle 19 and settles within 10 ps of its end value from 176 ns on. The model gives -250.0, -217.2, -175.1, -134.2, -98.2, -68.2, -43.7, -24.1, -8.7 and 3.4 ps over the same cycles, slightly faster than the transistors, and stays within the 20% row at every corner.

The two-run bench gave settle times of 180.0, 164.0 and 164.0 ns from run A at tt, ss and ff in the CI run of commit 6edf600, so run A lies within 4 ns of the whole transistor run at every corner.

Before the ring's current path was revised, the same runs gave 168, 160 and 168 ns, agreement within 4.29, 4.53 and 4.90%, and 1.97 mW at tt.

The plot of these runs was replaced by that of the present circuits.

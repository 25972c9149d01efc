# Whole transistor loop against the model

The whole loop on transistors is kept outside CI as `make lock CORNER=...` (`python3 -m benches.loop --whole`). Each run fits the ring, divider, pump and detector at the corner, presets the band, vtune and pump code from the fit as the two-run bench does, and runs crebs_top wholly on transistors for 340 ns at a 4 ps step cap after a 0.25 ns phase step at N = 20. The model's response to the same step (`model.loop.phase_step_response`) is compared with it over 60 reference cycles by `model.compare.agreement_pct`.

## Results

Each column is one `python3 -m benches.loop --whole --corner CORNER --folder build/work/lead/whole_CORNER` (schematic, the revised ring current path with the ring in the loop preset deck, the three corners run side by side at nice 10 on a machine that also ran the CI).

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

doc/plots/lock_transient.png is the tt run, plotted with `python3 -m benches.loop --replot build/work/lead/whole_tt/whole --corner tt`.

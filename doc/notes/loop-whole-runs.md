# Whole transistor loop against the model

The whole loop on transistors is kept outside CI as `make lock CORNER=...` (`python3 -m benches.loop --whole`). Each run fits the ring, divider, pump and detector at the corner, presets the band, vtune and pump code from the fit as the two-run bench does, and runs crebs_top wholly on transistors for 340 ns at a 4 ps step cap after a 0.25 ns phase step at N = 20. The model's response to the same step (`model.loop.phase_step_response`) is compared with it over 60 reference cycles by `model.compare.agreement_pct`.

## Results

Each column is one `python3 -m benches.loop --whole --corner CORNER --folder /tmp/lead/whole/CORNER` (schematic, circuits of commit 5e3ffe7, the three corners run side by side on a loaded machine).

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, pump code | 3, 24 | 1, 32 | 5, 20 |
| Settle time after the step (ns) | 168.0 | 160.0 | 168.0 |
| Locked supply power (mW) | 1.97 | 1.34 | 3.10 |
| Output frequency over the last stretch (GHz) | 5.00033 | 5.00031 | 5.00028 |
| Model against the whole run, agreement (%) | 4.29 | 4.53 | 4.90 |
| ngspice CPU (s) | 3401 | 3345 | 3554 |

At tt the first ten cycles of the whole run read -249.8, -218.6, -177.2, -137.0, -102.0, -72.8, -49.4, -30.7, -16.1 and -4.7 ps, the same to 0.1 ps as run B of the two-run bench, which starts from the same preset. The whole run then overshoots to 25.9 ps near cycle 18 and settles within 10 ps of its end value from 168 ns on. The model gives -250.0, -216.5, -173.6, -132.1, -95.8, -65.7, -41.2, -21.9, -6.7 and 5.0 ps over the same cycles, slightly faster than the transistors, and stays within the 20% row at every corner.

The two-run bench gave settle times of 176.0, 164.0 and 164.0 ns from run A at tt, ss and ff, so run A lies within 8 ns of the whole transistor run at every corner.

doc/plots/lock_transient.png is the tt run, plotted with `python3 -m benches.loop --replot FOLDER --corner tt`.

# Bias bypass opened by the sequencer

## Design

The ring's bias filter (rfilt of 3.5 MΩ in crebs_bias and 15 pF in crebs_vco on the header's gate) is precharged in the 40-cycle bias step, first by the boost and then by the bias diode itself through a 128-fin nmos bypass across rfilt. The bypass must open before the first search window, so that its gate edge and charge step onto the filter are over before the counts are read. From then on the filter holds the diode's level through rfilt.

The bypass used to open on an RC timer inside crebs_bias (160 kΩ times rscale against 1 pF times cscale), so its time spread 0.64 to 1.44 times with the passives. At ss the eight seeds opened at 137 to 155 ns after en, 5.5 ns ahead of the first search window at best, and with fast passives on slow transistors at 65 to 72 ns. The diode had then had less than half the bias step to settle the filter, and bias_start_error there was the worst of any corner or crossing.

The sequencer now drives pin bias_run, which opens the bypass. crebs_bias inverts bias_run onto the bypass's gate with one 2-fin slvt inverter, and the timer and its two squaring inverters are gone. bias_run rises on the 36th reference edge after bias_en, 4 cycles (16 ns) before the first window's counter reset. That leaves the diode 144 ns to settle the filter at every corner, which is as long as the step allows, while the bypass's gate edge and its charge step onto the filter still have 16 ns to pass before the count starts. bias_run stays high until reset. A relock after loss of lock, a register write or a calibration retry leaves bias_en and bias_run high, so the filter is not disturbed again. A write in the bias step's last 10 cycles, before bias_run rose, runs the hold step again, and bias_run then rises 4 cycles before the restarted step's counter reset.

## Benches

The oscillator bench drives bias_run in its start runs at 36 cycles after en and measures the bypass gate's crossing of vdd/2 at every seed. It prints that time against the first search window, and the start level fails if the opening lies outside 144 to 160 ns. Decks that hold the bias cell settled tie bias_run to en. Decks that run only inside the bias step (the oscillator's band runs, the ring-noise operating point, the search band runs) tie it low. The search deck raises it one reference cycle before its first counter reset.

The logic bench traces bias_run in every case and requires it to rise exactly once per rise of bias_en, 36 cycles later, and to stay high until reset. Five cases place a write or a reset around the opening (the logic bench note lists them). The reset test requires bias_run low after reset.

## Results

Oscillator bench, schematic, eight mismatch seeds. The earlier figures are those of the RC timer on the same draws.

| Corner or crossing | Run | bias_start_error (%) | bias_drift (%) | Earlier start error, drift (%) |
|---|---|---|---|---|
| tt | CI run of commit 3fc5974 | 0.0617 | 0.681 | 0.0930, 0.651 (CI run of commit 8a314a5) |
| ss | CI run of commit 3fc5974, as by hand on commit 532c74c | 0.1466 | 1.341 | 0.1563, 1.354 (CI run of commit 8a314a5) |
| ff | CI run of commit 3fc5974 | 0.1201 | 0.281 | 0.1194, 0.265 (CI run of commit 8a314a5) |
| ss_cold | `make crossings` on commit 532c74c | 0.1006 | 0.470 | 0.1872, 0.487 (crossings table of commit 24ef7e5) |
| ff_hot | `make crossings` on commit 532c74c | 0.0660 | 1.001 | 0.1228, 0.990 (crossings table of commit 24ef7e5) |
| ss_passives | `make crossings` on commit 532c74c | 0.0527 | 1.063 | 0.3279, 1.041 (crossings table of commit 24ef7e5) |
| ff_passives | `make crossings` on commit 532c74c | 0.0647 | 0.443 | 0.0721, 0.449 (crossings table of commit 24ef7e5) |

Every seed at every corner and crossing opened the bypass 144.03 to 144.04 ns after en, 15.96 ns before the first search window.

The start error fell most where the timer had opened earliest, with fast passives on slow transistors, where the diode now has twice as long to settle the filter. bias_drift moved by less than 0.035 points at every corner and crossing, because it reads the settled level, which the bypass's timing does not set.

# Logic bench on refitted blocks

The logic bench reads the committed block fits in tests/cases, which were made on commit dd8059a (`python3 -m model.fit --corner CORNER --write tests/cases/fit_CORNER.json`). After the pump's and hold divider's transmission gates and the detector's gate-chain flag timer, the three fits were made again on commit d3a5321 (model, block fits of the schematic, 210 to 360 CPU-s each), and the logic bench was run on them.

It ran 37 cases with the four listed slow-closing misses, as before, and one more failure: late_restart_ss_n20 (N = 20, fit ss, divider restarted 4 ns late). Its model output ended at 4.9965 GHz, 0.123% off 5.00 GHz, after closing at tap 3 with a first error of 3.6 ns, and vtune ran from 0.302 to 0.546 V, past the top of the tuning window. Against the committed ss fit, the largest change is the fitted flag threshold, 195 ps against 155 ps (the gate chain's threshold at ss, `doc/notes/detector-keepers-and-flag.md`). The hold divider's rising settling time also fell from 6.0 to 4.8 ns. The other fitted delays agree within 0.1 ps.

The cause has not been traced. A higher threshold lets the lock detector count clear flags while the loop still slews, which would fit a lock claimed early after the late restart, but no run has shown it. The committed fits therefore stay those of commit dd8059a, the logic bench keeps passing on them, and the refit stands as logic-fits-refit in signoff/pending. The model bench in CI fits the blocks live at each corner, and on the present circuits it meets every row (CI run of commit e7eb80f).

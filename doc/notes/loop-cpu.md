# CPU time of the loop run

The loop bench runs crebs_top on transistors at N = 20 for 400 ns with the time step capped at 4 ps, after a 16 ns open-loop calibration run at the same settings. Its CPU time is set by the FinFET count, because every BSIM-CMG evaluation costs about the same whatever the fin count.

## Transistor count

| Block | FinFETs |
|---|---|
| crebs_bias | 22 |
| crebs_vco | 52 |
| crebs_buf | 8 |
| crebs_presc | 43 |
| crebs_pcnt | 353 |
| crebs_wflop | 26 |
| crebs_hold | 89 |
| crebs_pfd | 126 |
| crebs_cp | 222 |
| crebs_top | 941 |

The count is that of the first cut of every block, flattened through crebs_top. It is well above the 600 that the plan assumed, mostly because of the counter, the pump and the detector.

## Measured pieces

| Run (benches/decks/loop.sp, tt, schematic) | FinFETs | Simulated | Points | CPU |
|---|---|---|---|---|
| Open loop, pump off, hold divider as a stand-in | 852 | 20 ns | 5070 | 131 s |
| Open loop, pump and detector idle, every block | 941 | 6 ns | 1548 | 42 s |
| Whole bench, hold divider as a stand-in | 852 | 16 ns + 400 ns | | 2556 s |
| Whole bench under `signoff sim`, every block, pump from 0 V | 941 | 16 ns + 400 ns | | 2772 s |
| Whole bench, every block, pump preset | 941 | 16 ns + 400 ns | | 2805 s |
| Whole bench under `signoff sim`, every block, pump preset, oscillator presets included | 941 | 16 ns + 400 ns | | 3204 s |

The whole-bench times are the ngspice runs of the pump preset (where there is one), the calibration and the loop, and in the last row also the oscillator preset runs. The CPU time of the same run varied by about 10% with the load on the machine. The 6 ns piece took 3.6 Newton iterations a point and 6.7 ms an iteration, about 7.1 us a FinFET evaluation. Neither `.option bypass=1` nor looser `vntol` and `abstol` cut the iterations by more than 3% or the time by more than 7%. The whole bench takes 47 to 53 CPU-minutes at tt, under the bench's 60 minutes with little margin and over the 30 minutes a corner beyond which the specification lets two shorter runs take the place of the whole loop. The ss and ff corners have not been run yet.

## First cut's crossover

At tt the band covering 5.0 GHz nearest mid-window is band 3, and its gain there is 5.30 GHz/V (Kvco/N = 265 MHz/V), measured by the oscillator bench's helpers at vdd/2 plus and minus 30 mV. The exact loop equations with R = 6.3 kOhm, C1 = 16 pF and C2 = 0.63 pF give 31.3 uA for an 8 MHz crossover, so the bench sets pump code 25 (31.25 uA). That code gives a crossover of 7.99 MHz and a continuous-time phase margin of 68 degrees.

The runs above used a 400 ns loop run. The bench now runs 340 ns, which takes about 15% less CPU time (doc/notes/loop-time-limit.md). At ss the 400 ns run took 3281 CPU-seconds and settled in 172 ns, like tt.

## Two-run form

The loop bench now runs in two shorter runs (doc/notes/loop-two-run.md). The pieces below were measured first, on the same machine while other benches ran, at tt, schematic.

| Run (tt, schematic) | FinFETs | Simulated | CPU |
|---|---|---|---|
| Run B open loop, every block, 4 ps cap, pump preset | 941 | 30 ns | 269 s |
| Run A, 40 ns piece at a uniform 4 ps cap | 459 | 40 ns | about 100 s (12 ns took 30 s) |
| Run A, 40 ns piece at a uniform 6 ps cap | 459 | 40 ns | 65 s |
| Run A, 40 ns piece with the step guard (4 ps near edges, 50 ps elsewhere) | 459 | 40 ns | 31 s |

Run B's open loop took about 9 CPU-seconds a simulated nanosecond, so its 13.5 ns calibration and 46 ns closed run cost 7 to 10 minutes with the machine's load. The whole bench at tt took 984 CPU-s: 266 s of fits (ring 165, pump 19, detector 39, divider 43), 259 s for run A and 456 s for run B, with the model under a second.

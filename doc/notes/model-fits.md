# Loop model fits

The loop model (model/) takes every block parameter from ngspice runs at the corner it judges, with no cached values. `python3 -m model.fit --corner CORNER --write FILE` makes one fit and writes it as JSON, and a bench calls `model.fit.fit_corner` to do the same inside its own run. Under signoff the runs use signoff's header and netlist. The filter's R, C1 and C2 are read from the netlist text of crebs_lf and scaled by the corner's rscale and cscale.

| Part | Deck | What is fitted |
|---|---|---|
| ring | model/decks/ring.sp | frequency of every band code at 0.20, 0.275, 0.35, 0.425 and 0.50 V and at vdd, one run a code, started from the bias's operating point |
| pump | model/decks/pump.sp | up and down currents of codes 1 to 32 (one bit each), 33 and 63 by DC sweeps from 0.05 V to vdd - 0.05 V, with codes 21 and 42 as checks |
| pfd | model/decks/pfd.sp | reset width, up/down skew and flag thresholds, from 20 comparisons with the divider 50 ps and 110 to 190 ps late and early |
| divider | model/decks/divider.sp | ring edges from the counter's release to the first pck edge, to the search terminal count and to the first divide-mode edge, and the delays from the launching ring edge to tc and on to early |
| hold | model/decks/hold.sp | the eight taps by operating points, and the settling time constants from tap 7 to tap 0 and back |

The model interpolates the ring by PCHIP in vtune and in code. The pump is the sum of its bits' weights less one interaction term (see the note on the pump DAC at high codes).

## Figures

Every figure below comes from `python3 -m model.fit --corner CORNER --write build/work/model/fit_CORNER.json`, schematic, on the circuits whose netlist SHA-1 begins with 14c50ea2 (each fit file records it).

| Figure | tt | ss | ff |
|---|---|---|---|
| R, C1, C2 | 6.30 kOhm, 16.0 pF, 0.630 pF | 7.56 kOhm, 19.2 pF, 0.756 pF | 5.04 kOhm, 12.8 pF, 0.504 pF |
| Code 15 at 0.3286 vdd, code 0 at 0.6714 vdd | 2.184, 7.400 GHz | 2.059, 6.094 GHz | 2.419, 9.297 GHz |
| Pump, code 33 at vdd/2 (up, down) | 42.36, 42.36 uA | 33.83, 33.78 uA | 55.35, 55.34 uA |
| Detector reset width, skew (up longer) | 61.1 ps, -0.53 ps | 83.5 ps, 0.42 ps | 47.0 ps, -1.51 ps |
| Flag threshold, divider late and early | 144.2, 145.8 ps | 154.1, 155.9 ps | 144.0, 146.0 ps |
| Delay to fdiv, divide and search mode | 60.6, 59.3 ps | 81.6, 79.9 ps | 46.6, 45.5 ps |
| Delay from tc to early | 51.7 ps | 73.7 ps | 37.1 ps |
| Ring edges from release to first pck, terminal lag, divide offset | 2, 2, 0 | 2, 2, 0 | 2, 2, 0 |
| Taps 0 and 7 | 0.2600, 0.4400 V | 0.2480, 0.4186 V | 0.2726, 0.4618 V |
| Hold settling, down and up | 3.85, 3.84 ns | 6.17, 6.01 ns | 2.32, 2.26 ns |
| CPU time of the whole fit | 227 s | 234 s | 420 s |

The CPU times are those of the ngspice runs, measured while other jobs shared the machine, so they vary by about 20%. The ring takes most of it (146, 127 and 250 s). The flag thresholds are known to 10 ps, the spacing of the errors swept. The codes 15 and 0 agree with the oscillator bench's cover_low and cover_high within 0.02 GHz at every corner.

## Trim constant

A 64-cycle count at divide-by-4 is 16 Tref f, so the trim difference is 16 Tref Ksec dV, with dV the tap 7 less tap 0 voltage and Ksec the ring's secant gain over it. With Icp = code times the DAC step and Kvco = Ksec, the exact crossover condition gives K = 16 Tref dV wc / (|Z(j wc)| step). `model.dynamics.trim_constant` evaluates it from a fit. With the step taken as code 33's mean current over 33 at vdd/2, it gives 74.3 at tt (72.0 at ff, 75.7 at ss), where the logic uses 76.

The ring's local gain at the lock voltage exceeds its secant gain, because the lock voltage lies in the upper half of the taps, where the ring is steeper. `model.dynamics.trim_constant_at_lock` gives the K that would set 8 MHz with the local gain: 65.7 at tt (64.1 to 67.8 over N of 12 to 20), 68.4 at ss and 64.6 at ff.

| Corner | K | N = 12: code, crossover, margin | N = 20: code, crossover, margin | Crossover over N = 12 to 20 |
|---|---|---|---|---|
| tt | 74.3 | 25, 8.87 MHz, 61.5 deg | 26, 8.93 MHz, 61.5 deg | 8.64 to 9.13 MHz |
| tt | 76 | 26, 9.20 MHz, 61.2 deg | 27, 9.24 MHz, 61.2 deg | 8.94 to 9.40 MHz |
| tt | 65.7 | 23, 8.21 MHz, 62.1 deg | 23, 7.97 MHz, 62.2 deg | 7.72 to 8.21 MHz |
| ss | 74.3 | 33, 8.72 MHz, 59.8 deg | 32, 8.21 MHz, 60.7 deg | 8.21 to 8.93 MHz |
| ss | 76 | 34, 8.95 MHz, 59.4 deg | 33, 8.43 MHz, 60.3 deg | 8.43 to 8.95 MHz |
| ff | 74.3 | 22, 9.08 MHz, 60.3 deg | 24, 9.38 MHz, 60.3 deg | 8.81 to 9.70 MHz |
| ff | 76 | 23, 9.45 MHz, 60.3 deg | 25, 9.73 MHz, 60.3 deg | 8.97 to 9.73 MHz |

K is one constant for every corner, as in the logic. Each row takes the band of the search at tap 7, the trim counts, the rounded code, the code's fitted current at the lock voltage and the ring's local gain there (`model.dynamics.trimmed_loop`), with the sampling delay in the phase margin.

## Checks

- Ring interpolation (tt, codes 3 and 12, extra runs of model/decks/ring.sp between and beside the fitted levels): frequency within 0.16% from 0.2 to 0.5 V and within 0.38% from 0.5 V to vdd. The local gain from PCHIP is 1.5% to 4.4% above a 20 mV finite difference, so the crossovers above are likely 2% to 4% high.
- Pump: codes 21 and 42, which the fit does not use, within 0.4% at tt and 1.3% at ss from 0.2 to 0.5 V.
- Loop: with ideal blocks, the edge-by-edge model's step response agrees with the loop's equations sampled once a reference cycle within 0.3% to 0.4% RMS (tests/test_model_loop.py).
- Against the transistor loop at tt (band 3, code 25, N = 20, 0.25 ns step), the model gives -250.0, -215.1 and -170.7 ps in the first three cycles and settles in 164 ns. The transistor loop gave -250, -217 and -174 ps (see the note on the pump's start-up) and 164 ns (the lock_transistors row of the README's results).

# Loop bandwidth over the pump's mismatch seeds

## Design

The gain trim sets the pump code from the ring's measured gain, so it can't see a pump whose current is off by its own mismatch. The model bench therefore repeats the loop's crossover and phase margin with the pump current of each of the project's eight mismatch seeds.

For every distinct trim at N = 12 and 20 (band, pump code and locked vtune from the model with the RTL), the bench runs the pump's fit deck at the trimmed code with vtune held at the locked voltage, once a seed, with a 15 mV sigma threshold shift on every FinFET instance of crebs_bias and crebs_cp. The seed's current is the mean of its up and down currents. The crossover and phase margin then follow from that current, the fit's oscillator gain at the locked vtune and the filter, exactly as for the nominal rows.

| Figure | Meaning |
|---|---|
| bw_seed_min_mhz | least crossover over the seeds and the trims at N = 12 and 20 |
| bw_seed_max_mhz | greatest crossover over the seeds and the trims |
| pm_seed_min_deg | least phase margin over the seeds and the trims |

The specification holds the bandwidth to 8 MHz within ±30% after trim and the phase margin to 55° or more, so the same limits apply over the seeds: 5.6 to 10.4 MHz and 55°.

## Results

The results below come from `signoff sim signoff/crebs.toml model --corner CORNER` with the degenerated pump and bias (model with the RTL, pump seeds on the schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_min_mhz, nominal | ≥ 5.6 MHz | 7.64 | 7.16 | 8.41 |
| bw_max_mhz, nominal | ≤ 10.4 MHz | 8.75 | 7.98 | 8.48 |
| pm_min_deg, nominal | ≥ 55° | 61.6 | 61.0 | 60.2 |
| bw_seed_min_mhz | ≥ 5.6 MHz | 7.25 | 6.86 | 8.05 |
| bw_seed_max_mhz | ≤ 10.4 MHz | 9.17 | 8.27 | 8.88 |
| pm_seed_min_deg | ≥ 55° | 61.2 | 60.5 | 60.1 |
| Sigma of the seeds' current over its mean, by trim | | 3.1% to 3.7% | 2.8% to 3.2% | 2.9% to 3.7% |
| Distinct trims at N = 12 and 20 | | 3 | 2 | 2 |
| CPU time of the seed runs, s | | 168 | 85 | 126 |
| CPU time of the whole bench, s | | 892 | 708 | 922 |

Every figure is met at every corner. The datasheet's plot of the bandwidth over seeds shows each seed and trim at N = 12 and 20, from `make bandwidth-seeds` on commit 738ece9, which gave the bandwidths of the CI run of commit 4d6d6e6. Over the seeds the crossover moves by -5% to +5% of the nominal at each corner, as the seeds' currents do, and the phase margin by less than 0.6°. At tt, N = 12 has two trims, code 23 at start phases 0 and 75% and code 24 at 25% and 50%, and both are run.

At tt the fit's current at each trim agrees within 0.3% with a direct run of the same deck without mismatch (scratch runs on the cells of an earlier revision), so the mean of the seeds, 0.7% to 0.9% above the fit, is their sample mean and not an error of the fit.

An earlier set on a revision of crebs_cp and crebs_bias that was still being changed gave 7.34 to 9.48 MHz and 60.9° at tt and 6.93 to 8.40 MHz and 60.3° at ss, and at ff the pump's own fit failed before the seeds ran (the sweep of code 1 aborted at 0.64 V at both of its step sizes).

## Cost

Each seed and trim is one run of the fit deck, two DC sweeps of two points each, and each sweep starts with its own operating point. A run took 4 to 8 CPU-s on a machine shared with other simulations (65 to 90 CPU-s a corner in the earlier set, when the machine was less loaded). The model bench runs six times in CI (three corners and the pump DAC fault at each), so at the earlier set's 4 CPU-s a run the seeds add about 6 to 10 CPU-minutes to a CI run.

## Cautions

- A failed seed run fails the bench. No seed is skipped and no figure falls back to the nominal.
- The seeds change only the pump. The ring's gain, the filter and the trim itself come from the nominal fit, and the oscillator's own mismatch is run in the vco bench (see the note Oscillator and band plan, section Coverage under mismatch).

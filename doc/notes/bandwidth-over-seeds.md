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

### Revised pump cells, before the final revision

These runs used the revision of crebs_cp and crebs_bias that was in circuits/ while it was still being changed (`signoff sim signoff/crebs.toml model --corner CORNER`, model with the RTL and pump seeds on the schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz (nominal) | 7.65 | 7.19 | failed |
| bw_max_mhz (nominal) | 8.76 | 8.02 | failed |
| pm_min_deg (nominal) | 61.6 | 61.0 | failed |
| bw_seed_min_mhz | 7.34 | 6.93 | failed |
| bw_seed_max_mhz | 9.48 | 8.40 | failed |
| pm_seed_min_deg | 60.9 | 60.3 | failed |
| Distinct trims | 3 | 2 | |
| CPU time of the seed runs, s | 90 | 65 | |
| CPU time of the whole bench, s | 645 | 489 | 494 |

At ff the pump's own fit failed before the seeds ran: the sweep of code 1 aborted at 0.64 V at both of its step sizes.

Over the seeds the crossover moves by -4% to +8% of the nominal at tt and by -4% to +5% at ss, which follows the spread of the seeds' currents. At tt the fit's current at each trim agrees within 0.3% with a direct run of the same deck without mismatch (scratch runs), so the offset of the seeds' mean (about 2% above the fit at N = 20) is their sample mean, not the fit.

## Cost

Each seed and trim is one run of the fit deck, two DC sweeps of two points each. A run takes 3 to 5 CPU-s on a shared machine, so a corner with two trims costs about 65 CPU-s and one with three about 90 CPU-s. The model bench runs six times in CI (three corners and the pump DAC fault at each), so the seeds add 6 to 9 CPU-minutes to a CI run.

## Cautions

- A failed seed run fails the bench. No seed is skipped and no figure falls back to the nominal.
- The seeds change only the pump. The ring's gain, the filter and the trim itself come from the nominal fit, and the oscillator's own mismatch is covered by the vco bench (see band-plan.md).

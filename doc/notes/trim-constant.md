# Trim constant set from the local gain at lock

## What failed

The logic first set the pump code as icp = 76·N/ΔC, the design value of the plan. With the fitted blocks the model bench then put the loop's crossover 5% to 15% above 8 MHz at every corner: 8.4 to 9.2 MHz at tt and up to 9.4 MHz at ff (`python3 -m benches.model`, model with the RTL, fits of each corner from the schematic). That is inside the ±30% row but leaves only 10% of margin to the 10.4 MHz limit on the fast side.

## Cause

Two terms pushed the crossover up. The fitted DAC step at tt is 1.284 µA rather than 1.25 µA, which alone brings the loop-equation constant to 74.3 (`model.dynamics.trim_constant` on the tt fit). The larger term is the ring's curvature. The trim measures the secant gain between taps 0 and 7, but the loop locks near the upper taps, where the local gain is about 12% higher. The constant that gives exactly 8 MHz with the local gain at the lock voltage (`model.dynamics.trim_constant_at_lock`, mean over N = 12 to 20) is 65.7 at tt, 68.4 at ss and 64.6 at ff.

## Fix

K_TRIM in rtl/crebs_ctrl.sv and rtl/crebs_trim.sv is now 66, close to the mean of the three corners. The model bench then gave these crossovers after the trim, at N = 12 and 20 (model with the RTL, each corner's own fit):

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|
| tt | 7.97 | 8.21 | 62.1 |
| ss | 7.48 | 7.74 | 61.4 |
| ff | 8.31 | 8.33 | 60.2 |

The worst margin to the 5.6 and 10.4 MHz limits is now 25% (ff, high side), where it was 10% before.

## Revised ring

The ring's current path was later revised for noise (see the note on the ring's current noise). Its tuning curves are straighter, so the secant gain between taps 0 and 7 overstates the local gain at lock by less. With block fits of the revised ring (`python3 -m model.fit --corner CORNER`, the fits now in tests/cases), `model.dynamics.trim_constant_at_lock` gave 70.6 at tt, 74.0 at ss and 68.0 at ff, and K = 66 would have put the crossover at 7.07 to 7.72 MHz at tt and down to 6.77 MHz at ss. K_TRIM is now 71, the mean of the three corners rounded. The model bench then gave (`signoff sim signoff/crebs.toml model --corner CORNER` on the revised ring, model with the RTL):

| Corner | bw_min_mhz | bw_max_mhz | pm_min_deg |
|---|---|---|---|
| tt | 7.64 | 8.74 | 61.6 |
| ss | 7.43 | 8.19 | 60.7 |
| ff | 8.28 | 8.34 | 60.2 |

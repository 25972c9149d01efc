# Stage noise on a garbage operating point

The model bench at ss on an interim form of the logic, whose pump boost ended on the eighth clean cycle (`python3 -m benches.model --corner ss`, schematic block fits, 452 CPU-s at a load average of 0.0 to 1.0) estimated 219.4 ps of random jitter at N = 20, with 219.43 ps from the ring's stages and a free-running L(1 MHz) of -40.7 dBc/Hz. The CI run of commit e7eb80f had given 1.589 ps at the same trim (band 1, pump code 32, vtune 0.3242 V), with 0.844 ps from the ring.

## Cause

The estimate holds the ring's nodes at 16 points of one running cycle and runs `.op` and `.noise` at each (benches/decks/jitter_stage.sp). Rerunning the sixteen points alone showed that bias point 10 (n1 0.355 V, n2 0.334 V, n3 0.020 V) ended its operating point on a singular matrix at the internal drain node of the bank capacitor Ncap02, went through gmin stepping, and came back with 3.7e45 A in the sense source and a white density six decades too high. The other fifteen points gave 0.06 to 2.2 mA and densities of 2.2e-22 to 4.8e-22 A²/Hz.

The point depends on the locked vtune through the bias points. The bench's vtune of 0.3241888 V gave the bad point, and 0.3241865 V (the CI run's) did not. The same deck with 60 vtunes from 0.3241 to 0.3243 V failed at every one. With `noopiter`, it ran at every one. With rshunt at 1e9, 1e10 or 1e12 Ω in place of 1e11 Ω, it also ran. Over 100 random moves of up to 3 mV on the four held levels, the deck as it stood never failed, and the deck with `noopiter` failed once. Neither option is sound on its own, so a bad solve has to be caught.

## Fix

The bench now writes the solver options into stage_options.spice and checks the current that each point's operating point drives into n2. Anything over 10 times the ring's mean supply current is not physical, and that point runs again with `noopiter`. If both solves are over the limit, the estimate fails. The tests in tests/test_model_jitter.py cover a bad first solve, a good first solve and two bad solves. Rerun with the fix on the same fit and vtune, point 10 was solved again, and N = 20 gave 1.589 ps (ring 0.844 ps), the CI run's figure.

The ring-noise bench and the pump's noise deck also run `.op` and `.noise`, and have no such check. No bad solve was seen in either, but they were not examined here.

# Reset of the detector stand-in

## What failed

The first behavioural loop never moved vtune. Both outputs of crebs_pfd_model rose on the first comparison and stayed high, so the pump's up and down currents cancelled and the phase error drifted by 2 ps a cycle for the whole 400 ns (benches/behavioural/loop.sp at tt, stand-ins only).

## Cause

The reset path was an RC delay from the AND of the two flop states into a threshold. As soon as the clear began to pull the states down, the AND fell and the RC node followed it back below the threshold, long before the states reached zero. Both flops stopped half cleared, at about 0.61 of full scale, and held there.

## Fix

The delay is now a matched lossless line (`td = treset`) between the AND and the clear threshold, so the clear lasts for the full reset delay after the AND falls, as a gate chain would. With that change the same deck locks, and the reset pulse is about 80 ps wide.

Note that the line is a bench fixture inside a stand-in. The transistor detector, crebs_pfd, never contains an ideal delay.

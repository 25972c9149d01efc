# Charge pump replica loop and switches

## Replica node could not follow vtune at the top of the window

In the first cut the replica amplifier was a plain five-transistor stage in each half (n input and p input, outputs tied at vbn). A DC sweep of crebs_cp alone with an ideal 10 uA sink (schematic) showed the replica node x at 0.475 V with vtune at 0.50 V at tt and at 0.450 V at ss. Up and down then differed by 3.6% at 0.50 V at tt.

The cause is the output swing of the n-input half. Its output could not fall below its own tail node, which sits one gate-source voltage below vtune, and vbn has to fall to about 0.27 V when vtune is at the top of the window. The p-input half was already off there.

The fix is a mirrored output in each half: both drain currents of each input pair are mirrored to vbn, so vbn can swing to within a drain saturation voltage of either rail. After the change the same sweep held x within 1 mV of vtune from 0.15 V to 0.55 V at every corner.

## Steering switch drop

The first steering switches were 4-fin lvt devices. With 41 uA and only 0.4 V to 0.45 V of gate drive near the middle of the window they dropped about 100 mV, which took most of the current source headroom. They are now 8-fin slvt devices (5 uA a fin at code 33), and the replica switches are 2-fin slvt devices at the same current density, so the replica copies their drop.

## Replica offset under mismatch

With the degenerated pump, a seed's up and down currents still differed by up to 20% at the ends of the 0.2 to 0.5 V range, while they agreed within 5% at mid-window. The pump bench's steady-current deck was run over the eight seeds with the offset of x against vtune printed (scratch runs at tt, schematic, an intermediate revision with the replica amplifier's devices still one fin each). The offset had a standard deviation of 30 mV at 0.2 V, 23 mV at 0.35 V and 28 mV at 0.5 V. Seed 6 held x 48 mV below vtune at 0.2 V, and its down current was 20% above its up current there.

The cause is that each half of the amplifier has four device pairs in its signal path, the input pair and three mirrors, and every one-fin device carries its own 15 mV threshold shift. The mirrors run in weak inversion, so each pair adds about as much offset as the input pair. Near the ends of the range the units leave saturation, and a few millivolts between x and vtune then move the down current by several percent.

Each device of the amplifier is now a group of one-fin units: eight inputs a side, and four units for every load and mirror. The loads and their output copies sit on 40 kOhm source resistors (50 mV), and the output mirrors on 80 kOhm (100 mV), which cuts their share of the offset by two to three times. With sixteen inputs a side, the worst seed's up/down mismatch of that revision fell from 16.8% to 6.7%. Eight inputs a side did as well within the spread of sixteen seeds with mismatch on the amplifier alone (worst 4.7% against 3.7%, mean 1.6% against 1.5%), so eight were kept to save 32 FinFETs. The same scratch runs on the final revision gave an offset of 9 mV, 8 mV and 14 mV at 0.2, 0.35 and 0.5 V.

The n half's tail is not degenerated. At the bottom of the input range its drain falls to about 20 mV, and a degenerated tail there carried no current at all, which ngspice reported as a singular matrix at the operating point at ff.

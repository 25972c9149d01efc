# Charge pump replica loop and switches

## Replica node could not follow vtune at the top of the window

In the first cut the replica amplifier was a plain five-transistor stage in each half (n input and p input, outputs tied at vbn). A DC sweep of crebs_cp alone with an ideal 10 uA sink (schematic) showed the replica node x at 0.475 V with vtune at 0.50 V at tt and at 0.450 V at ss. Up and down then differed by 3.6% at 0.50 V at tt.

The cause is the output swing of the n-input half. Its output could not fall below its own tail node, which sits one gate-source voltage below vtune, and vbn has to fall to about 0.27 V when vtune is at the top of the window. The p-input half was already off there.

The fix is a mirrored output in each half: both drain currents of each input pair are mirrored to vbn, so vbn can swing to within a drain saturation voltage of either rail. After the change the same sweep held x within 1 mV of vtune from 0.15 V to 0.55 V at every corner.

## Steering switch drop

The first steering switches were 4-fin lvt devices. With 41 uA and only 0.4 V to 0.45 V of gate drive near the middle of the window they dropped about 100 mV, which took most of the current source headroom. They are now 8-fin slvt devices (5 uA a fin at code 33), and the replica switches are 2-fin slvt devices at the same current density, so the replica copies their drop.

* CREBS bias cell
.subckt crebs_bias vdd vss en ib_pump ib_ring

* invert enable
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n $ logic level only
Nenn enb en vss vss nmos_lvt nfin=1 l=21n $ logic level only

* divide the supply
* Every current follows this divider directly, so the cell has no zero-current state and needs no start-up device.
Ndiv dv enb vdd vdd pmos_lvt nfin=1 l=21n $ switch for 1.75 uA
rdiv1 dv ref {200k*rscale}
rdiv2 ref vss {200k*rscale}

* set the ring current from half the supply
* Match the tuning device's flavour, so that the tuning share of the ring current holds over corners.
Nring1 ib_ring ref vss vss nmos_slvt nfin=1 l=42n $ one-fin unit, 7.5 uA each
Nring2 ib_ring ref vss vss nmos_slvt nfin=1 l=42n $ one-fin unit, 7.5 uA each
Nring3 ib_ring ref vss vss nmos_slvt nfin=1 l=42n $ one-fin unit, 7.5 uA each
Nring4 ib_ring ref vss vss nmos_slvt nfin=1 l=42n $ one-fin unit, 7.5 uA each
Nring5 ib_ring ref vss vss nmos_slvt nfin=1 l=42n $ one-fin unit, 7.5 uA each

* force x to ref
Nina oa x tail vss nmos_slvt nfin=2 l=42n $ slvt keeps the tail out of triode at 0.33 V input
Ninb g ref tail vss nmos_slvt nfin=2 l=42n $ matches Nina
Nlda oa oa vdd vdd pmos_lvt nfin=2 l=42n $ mirror load
Nldb g oa vdd vdd pmos_lvt nfin=2 l=42n $ mirror load
Ntail tail ref vss vss nmos_lvt nfin=1 l=42n $ about 4 uA, ample for a node of 100 fF
* Compensate at g to put the loop's crossover far below the pole at x.
ccomp g vss {100f*cscale}
Noffg g enb vss vss nmos_lvt nfin=1 l=21n $ switch only

* set the pump reference across rref
rref vdd x {35k*rscale}
Nref1 x g vss vss nmos_lvt nfin=1 l=42n $ one-fin unit, 2.5 uA each
Nref2 x g vss vss nmos_lvt nfin=1 l=42n $ one-fin unit, 2.5 uA each
Nref3 x g vss vss nmos_lvt nfin=1 l=42n $ one-fin unit, 2.5 uA each
Nref4 x g vss vss nmos_lvt nfin=1 l=42n $ one-fin unit, 2.5 uA each

* mirror the pump reference
Npump1 ib_pump g vss vss nmos_lvt nfin=1 l=42n $ same unit as Nref
Npump2 ib_pump g vss vss nmos_lvt nfin=1 l=42n $ same unit as Nref
Npump3 ib_pump g vss vss nmos_lvt nfin=1 l=42n $ same unit as Nref
Npump4 ib_pump g vss vss nmos_lvt nfin=1 l=42n $ same unit as Nref

* add wire loads
cw1 enb vss {cwire}
cw2 dv vss {cwire}
cw3 ref vss {cwire}
cw4 oa vss {cwire}
cw5 tail vss {cwire}
cw6 g vss {cwire}
cw7 x vss {cwire}
.ends crebs_bias

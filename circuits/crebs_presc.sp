* CREBS 4/5 prescaler

* evaluate and drive the TSPC output
* Place the clock device next to q in the output stack, so q does not share charge with e3 while the clock is low.
.subckt crebs_presc_tail vdd vss ck n1 q
Nprech n2 ck vdd vdd pmos_lvt nfin=1 l=21n     $ precharge only, one fin keeps the clock load down
Neval n2 n1 e2 vss nmos_lvt nfin=2 l=21n       $ must discharge n2 ahead of the output stage
Nevck e2 ck vss vss nmos_lvt nfin=2 l=21n      $ same as its partner in the stack
Noutp q n2 vdd vdd pmos_lvt nfin=2 l=21n       $ drives the next flop and the pck buffer
Noutck q ck e3 vss nmos_lvt nfin=1 l=21n       $ weaker than the evaluate stack to limit the clock-edge dip
Noutn e3 n2 vss vss nmos_lvt nfin=1 l=21n      $ matches the clock device above it
cn2 n2 vss {cwire}
ce2 e2 vss {cwire}
ce3 e3 vss {cwire}
.ends crebs_presc_tail

.subckt crebs_presc vdd vss ck mc rst pck

* invert the controls
Nmcp mcb mc vdd vdd pmos_lvt nfin=1 l=21n      $ static input, minimum size
Nmcn mcb mc vss vss nmos_lvt nfin=1 l=21n      $ static input, minimum size
Nrsp rstb rst vdd vdd pmos_lvt nfin=1 l=21n    $ static input, minimum size
Nrsn rstb rst vss vss nmos_lvt nfin=1 l=21n    $ static input, minimum size

* sample NOR(q2, q3), held high in reset
* The reset acts through the clock, so ck must run for three cycles while rst is high. pck then sits low and rises two ck edges after rst falls.
* Every sampling stage has its clock device next to the output node, so a data edge just after the clock edge cannot pump stack charge into it.
Na1 a1 q2 vdd vdd pmos_lvt nfin=2 l=21n        $ three-high stack needs two fins at 12 GHz
Na2 a2 q3 a1 vdd pmos_lvt nfin=2 l=21n         $ three-high stack needs two fins at 12 GHz
Na3 a2 rstb vdd vdd pmos_lvt nfin=1 l=21n      $ only holds n11 high in reset
Na4 n11 ck a2 vdd pmos_lvt nfin=2 l=21n        $ three-high stack needs two fins at 12 GHz
Na5 n11 q2 a3 vss nmos_lvt nfin=2 l=21n        $ in series with the reset device
Na6 n11 q3 a3 vss nmos_lvt nfin=2 l=21n        $ in series with the reset device
Na7 a3 rstb vss vss nmos_lvt nfin=2 l=21n      $ carries both pull-downs
xa vdd vss ck n11 q1 crebs_presc_tail

* sample q1 into q2b
Nb1 b1 q1 vdd vdd pmos_lvt nfin=2 l=21n        $ two-high stack
Nb2 n12 ck b1 vdd pmos_lvt nfin=2 l=21n        $ two-high stack
Nb3 n12 q1 vss vss nmos_lvt nfin=1 l=21n       $ single pull-down, minimum size
xb vdd vss ck n12 q2b crebs_presc_tail

* sample q2 and mc
Nc1 c1 mcb vdd vdd pmos_lvt nfin=2 l=21n       $ three-high stack needs two fins at 12 GHz
Nc2 c2 q2b c1 vdd pmos_lvt nfin=2 l=21n        $ three-high stack needs two fins at 12 GHz
Nc3 n13 ck c2 vdd pmos_lvt nfin=2 l=21n        $ three-high stack needs two fins at 12 GHz
Nc4 n13 q2b vss vss nmos_lvt nfin=1 l=21n      $ single pull-down, minimum size
Nc5 n13 mcb vss vss nmos_lvt nfin=1 l=21n      $ single pull-down, minimum size
xc vdd vss ck n13 q3 crebs_presc_tail

* restore q2 for the first flop
Nq2p q2 q2b vdd vdd pmos_lvt nfin=2 l=21n      $ on the 12 GHz loop, sized with the flop output
Nq2n q2 q2b vss vss nmos_lvt nfin=1 l=21n      $ on the 12 GHz loop, sized with the flop output

* buffer q2b to the counter
Np1p pckb q2b vdd vdd pmos_lvt nfin=1 l=21n    $ light load on the flop output
Np1n pckb q2b vss vss nmos_lvt nfin=1 l=21n    $ light load on the flop output
Np2p pck pckb vdd vdd pmos_lvt nfin=3 l=21n    $ drives the counter clock tree
Np2n pck pckb vss vss nmos_lvt nfin=2 l=21n    $ drives the counter clock tree

* load every internal net
cmcb mcb vss {cwire}
crstb rstb vss {cwire}
ca1 a1 vss {cwire}
ca2 a2 vss {cwire}
cn11 n11 vss {cwire}
cq1 q1 vss {cwire}
cb1 b1 vss {cwire}
ca3 a3 vss {cwire}
cn12 n12 vss {cwire}
cq2b q2b vss {cwire}
cc1 c1 vss {cwire}
cc2 c2 vss {cwire}
cn13 n13 vss {cwire}
cq3 q3 vss {cwire}
cq2 q2 vss {cwire}
cpckb pckb vss {cwire}
.ends crebs_presc

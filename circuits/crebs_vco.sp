* CREBS ring oscillator
.subckt crebs_vco vdd vss vtune ib_ring b0 b1 b2 b3 ck

* sum the fixed and tuning currents
Ndio1 ib_ring ib_ring vdd vdd pmos_slvt nfin=8 l=42n $ 7 uA a unit, low density keeps the header saturated at ss
Ndio2 ib_ring ib_ring vdd vdd pmos_slvt nfin=8 l=42n $ 7 uA a unit, low density keeps the header saturated at ss
Ndio3 ib_ring ib_ring vdd vdd pmos_slvt nfin=8 l=42n $ 7 uA a unit, low density keeps the header saturated at ss
Ndio4 ib_ring ib_ring vdd vdd pmos_slvt nfin=8 l=42n $ 7 uA a unit, low density keeps the header saturated at ss
Ndio5 ib_ring ib_ring vdd vdd pmos_slvt nfin=8 l=42n $ 7 uA a unit, low density keeps the header saturated at ss
Ndio6 ib_ring ib_ring vdd vdd pmos_slvt nfin=8 l=42n $ 7 uA a unit, low density keeps the header saturated at ss
Ntune ib_ring vtune vss vss nmos_slvt nfin=1 l=42n $ 0.6 to 21 uA over 0.2 to 0.5 V, against 37 uA fixed

* supply the ring through a shared header
Nhead1 vp ib_ring vdd vdd pmos_slvt nfin=600 l=42n $ 50 times the diode, 2.2 mA in all at mid window; low density for headroom at 0.665 V
Nhead2 vp ib_ring vdd vdd pmos_slvt nfin=600 l=42n $ 50 times the diode, 2.2 mA in all at mid window; low density for headroom at 0.665 V
Nhead3 vp ib_ring vdd vdd pmos_slvt nfin=600 l=42n $ 50 times the diode, 2.2 mA in all at mid window; low density for headroom at 0.665 V
Nhead4 vp ib_ring vdd vdd pmos_slvt nfin=600 l=42n $ 50 times the diode, 2.2 mA in all at mid window; low density for headroom at 0.665 V
* Decouple vp, so the ring runs as a current-controlled oscillator.
cvp vp vss {0.5p*cscale}

* close the ring
Nrp1 n2 n1 vp vdd pmos_slvt nfin=400 l=21n $ fast enough that the header sets the frequency
Nrn1 n2 n1 vss vss nmos_slvt nfin=160 l=21n $ balances Nrp1 at 0.5 V swing
Nrp2 n3 n2 vp vdd pmos_slvt nfin=400 l=21n $ fast enough that the header sets the frequency
Nrn2 n3 n2 vss vss nmos_slvt nfin=160 l=21n $ balances Nrp2 at 0.5 V swing
Nrp3 n1 n3 vp vdd pmos_slvt nfin=400 l=21n $ fast enough that the header sets the frequency
Nrn3 n1 n3 vss vss nmos_slvt nfin=160 l=21n $ balances Nrp3 at 0.5 V swing

* load every node with fixed gate capacitance
Nfix1 vdd n1 vdd vdd pmos_slvt nfin=981 l=42n $ sets the code 0 frequency and the bank ratio
Nfix2 vdd n2 vdd vdd pmos_slvt nfin=981 l=42n $ sets the code 0 frequency and the bank ratio
Nfix3 vdd n3 vdd vdd pmos_slvt nfin=981 l=42n $ sets the code 0 frequency and the bank ratio

* drive the bank lines, high adds capacitance
Nbip0 bb0 b0 vdd vdd pmos_lvt nfin=1 l=21n $ logic input stage
Nbin0 bb0 b0 vss vss nmos_lvt nfin=1 l=21n $ logic input stage
Nblp0 bank0 bb0 vdd vdd pmos_lvt nfin=8 l=21n $ holds the line against the caps' displacement current
Nbln0 bank0 bb0 vss vss nmos_lvt nfin=4 l=21n $ holds the line against the caps' displacement current
Nbip1 bb1 b1 vdd vdd pmos_lvt nfin=1 l=21n $ logic input stage
Nbin1 bb1 b1 vss vss nmos_lvt nfin=1 l=21n $ logic input stage
Nblp1 bank1 bb1 vdd vdd pmos_lvt nfin=16 l=21n $ holds the line against the caps' displacement current
Nbln1 bank1 bb1 vss vss nmos_lvt nfin=8 l=21n $ holds the line against the caps' displacement current
Nbip2 bb2 b2 vdd vdd pmos_lvt nfin=1 l=21n $ logic input stage
Nbin2 bb2 b2 vss vss nmos_lvt nfin=1 l=21n $ logic input stage
Nblp2 bank2 bb2 vdd vdd pmos_lvt nfin=32 l=21n $ holds the line against the caps' displacement current
Nbln2 bank2 bb2 vss vss nmos_lvt nfin=16 l=21n $ holds the line against the caps' displacement current
Nbip3 bb3 b3 vdd vdd pmos_lvt nfin=1 l=21n $ logic input stage
Nbin3 bb3 b3 vss vss nmos_lvt nfin=1 l=21n $ logic input stage
Nblp3 bank3 bb3 vdd vdd pmos_lvt nfin=64 l=21n $ holds the line against the caps' displacement current
Nbln3 bank3 bb3 vss vss nmos_lvt nfin=32 l=21n $ holds the line against the caps' displacement current

* switch gate capacitance onto each node
Ncap01 bank0 n1 bank0 vdd pmos_slvt nfin=374 l=42n $ one unit of 374 fins; slvt stays inverted up to 0.5 V
Ncap02 bank0 n2 bank0 vdd pmos_slvt nfin=374 l=42n $ one unit of 374 fins; slvt stays inverted up to 0.5 V
Ncap03 bank0 n3 bank0 vdd pmos_slvt nfin=374 l=42n $ one unit of 374 fins; slvt stays inverted up to 0.5 V
Ncap11 bank1 n1 bank1 vdd pmos_slvt nfin=748 l=42n $ 2 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap12 bank1 n2 bank1 vdd pmos_slvt nfin=748 l=42n $ 2 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap13 bank1 n3 bank1 vdd pmos_slvt nfin=748 l=42n $ 2 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap21 bank2 n1 bank2 vdd pmos_slvt nfin=1496 l=42n $ 4 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap22 bank2 n2 bank2 vdd pmos_slvt nfin=1496 l=42n $ 4 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap23 bank2 n3 bank2 vdd pmos_slvt nfin=1496 l=42n $ 4 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap31 bank3 n1 bank3 vdd pmos_slvt nfin=2992 l=42n $ 8 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap32 bank3 n2 bank3 vdd pmos_slvt nfin=2992 l=42n $ 8 units of 374 fins; slvt stays inverted up to 0.5 V
Ncap33 bank3 n3 bank3 vdd pmos_slvt nfin=2992 l=42n $ 8 units of 374 fins; slvt stays inverted up to 0.5 V

* square up the ring output
Nsqp sq n3 vp vdd pmos_slvt nfin=5 l=21n $ ring stage ratio, on the ring supply so that it switches where the ring does
Nsqn sq n3 vss vss nmos_slvt nfin=2 l=21n $ ring stage ratio
Nckp ck sq vdd vdd pmos_lvt nfin=8 l=21n $ drives the prescaler and the buffer
Nckn ck sq vss vss nmos_lvt nfin=24 l=21n $ twice the p fins, to switch at half the swing of sq

* add wire loads
cw1 vp vss {cwire}
cw2 n1 vss {cwire}
cw3 n2 vss {cwire}
cw4 n3 vss {cwire}
cw5 sq vss {cwire}
cw6 bb0 vss {cwire}
cw7 bb1 vss {cwire}
cw8 bb2 vss {cwire}
cw9 bb3 vss {cwire}
cw10 bank0 vss {cwire}
cw11 bank1 vss {cwire}
cw12 bank2 vss {cwire}
cw13 bank3 vss {cwire}
.ends crebs_vco

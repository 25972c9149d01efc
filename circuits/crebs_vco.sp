* CREBS ring oscillator
.subckt crebs_vco vdd vss vtune ib_ring b0 b1 b2 b3 ck

* tune the ring with its own mirror
* The tuning current reaches the ring one to one, because a mirror gain raises its noise in the
* same ratio.
Ntune tune vtune vss vss nmos_slvt nfin=90 l=84n $ 0.03 to 1.1 mA over 0.2 to 0.5 V, the band plan's fractional gain; long for flicker
Ntunediode tune tune tunesource vdd pmos_slvt nfin=300 l=84n $ low density keeps Ntune saturated at the top of the window
rtunediode tunesource vdd {33*rscale} $ 10 kOhm a fin, as rtunehead
Ntunehead vp tune tuneheadsource vdd pmos_slvt nfin=300 l=84n $ one to one with Ntunediode; long for flicker
rtunehead tuneheadsource vdd {33*rscale} $ 10 kOhm a fin, the degeneration that the headroom at the top allows

* supply the fixed current from the filtered gate
Nhead vp ib_ring headsource vdd pmos_slvt nfin=649 l=42n $ 59 times the bias cell's diode, 1.92 mA at tt
rheadsource headsource vdd {30.8*rscale} $ 20 kOhm a fin, 59 mV at tt, lowers the header's gm/I within the 0.25 V of headroom at ss
* Filter the fixed header's gate with the bias cell's 3.5 MOhm, next to the header.
cfilt ib_ring vdd {15p*cscale}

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
cw14 tune vss {cwire}
cw15 tunesource vss {cwire}
cw16 tuneheadsource vss {cwire}
cw17 headsource vss {cwire}
.ends crebs_vco

* CREBS band probe at the search tap
.include header.spice
.include cells.spice

.param code=8
.param vstart=0
.param thold=1n
.param tstop=12n
.param tramp=2n
.param tstart=3n
.param tstep=4p
.param redge=25p

* ramp the supply from 0 V with the resets held, then start the bench at tstart
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* drive the bias enable, hold, tap and band code through 1 kOhm
ven ens 0 pwl(0 0 0.5n 0 {0.5n+redge} {vdd}) td={tstart}
ren ens en 1k
vhold holds 0 pwl(0 0 {thold} 0 {thold+redge} {vdd}) td={tstart}
rhold holds hold 1k
vt0 t0s 0 {vdd}
rt0 t0s t0 1k
vt1 t1s 0 {vdd}
rt1 t1s t1 1k
vt2 t2s 0 {vdd}
rt2 t2s t2 1k
vb0 b0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
rb0 b0s b0 1k
vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1s b1 1k
vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
rb2 b2s b2 1k
vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb3 b3s b3 1k
vrst rsts 0 pwl(0 {vdd} 1n {vdd} {1n+redge} 0) td={tstart}
rrst rsts rst 1k
vmc mcs 0 0
rmc mcs mc 1k

* place the blocks, with the prescaler as the ring's load
xbias vdd 0 en 0 ib_pump ib_ring crebs_bias
xvco vdd 0 vtune ib_ring b0 b1 b2 b3 ck crebs_vco
xpresc vdd 0 ck mc rst pck crebs_presc
xhold vdd 0 hold t0 t1 t2 vtune vc1 crebs_hold

* loop filter, as crebs_lf
rlf vtune vc1 {6.3k*rscale}
clf1 vc1 0 {16p*cscale}
clf2 vtune 0 {0.63p*cscale}

* terminate the pump reference in eight one-fin diodes
Npump1 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump2 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump3 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump4 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump5 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump6 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump7 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n
Npump8 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=21n

* load ck with the output buffer's first stage and pck with the counter's clock input
Nbufp bufin ck vdd vdd pmos_lvt nfin=3 l=21n
Nbufn bufin ck 0 0 nmos_lvt nfin=1 l=21n
cbuf bufin 0 1f
cpck pck 0 2f

* carry the stop time into the control block
vstop tstopn 0 {tstart+tstop}

* Start from zero with uic and a lopsided ring. vstart presets the filter.
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0 v(vtune)={vstart} v(vc1)={vstart}

.options method=trap rshunt=1e11
.tran {tstep} {tstart+tstop} 0 {tstep} uic

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
wrdata search_band_wave.txt v(ck) v(hold) v(vtune)
.endc
.end

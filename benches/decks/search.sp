* CREBS band search testbench
.include header.spice
.include cells.spice

.param code=8
.param load1=511
.param load2=511
.param vstart=0.44
.param thold=0.2n
.param tpre=8n
.param tstop=152n
.param tramp=2n
.param tstart=3n
.param tstep=4p
.param tref=4n
.param tcq=100p
.param redge=25p
.param treset={tref}
.param twindow={16*tref}
.param tread={tref}
.param open1={tpre+treset}
.param close1={open1+twindow}
.param reset2={close1+tread}
.param open2={reset2+treset}
.param close2={open2+twindow}

* ramp the supply from 0 V with the resets held, then start the bench at tstart
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* drive the bias enable, hold, tap and band code through 1 kOhm
ven ens 0 pwl(0 0 0.5n 0 {0.5n+redge} {vdd}) td={tstart}
ren ens en 1k
vhold holds 0 pwl(0 0 {thold} 0 {thold+redge} {vdd}) td={tstart}
rhold holds hold 1k

* open the bias filter's bypass one cycle before the first counter reset
* The deck shortens the bias step to tpre, so ib_ring is held through both windows, as in the sequence.
vrun runs 0 pwl(0 0 {tpre-tref} 0 {tpre-tref+redge} {vdd}) td={tstart}
rrun runs run 1k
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

* Step the counter controls one clock-to-output delay after a 250 MHz reference edge, as the logic will.
* rst and clr are high until the window opens and again for one cycle before the second window.
vrst rsts 0 pwl(0 {vdd} {open1+tcq} {vdd} {open1+tcq+redge} 0 {reset2+tcq} 0 {reset2+tcq+redge} {vdd}
+ {open2+tcq} {vdd} {open2+tcq+redge} 0) td={tstart}
rrst rsts rst 1k
vclr clrs 0 pwl(0 {vdd} {open1+tcq} {vdd} {open1+tcq+redge} 0 {reset2+tcq} 0 {reset2+tcq+redge} {vdd}
+ {open2+tcq} {vdd} {open2+tcq+redge} 0) td={tstart}
rclr clrs clr 1k
vwin wins 0 pwl(0 0 {open1+tcq} 0 {open1+tcq+redge} {vdd} {close1+tcq} {vdd} {close1+tcq+redge} 0
+ {open2+tcq} 0 {open2+tcq+redge} {vdd} {close2+tcq} {vdd} {close2+tcq+redge} 0) td={tstart}
rwin wins win 1k
vcnten cntens 0 {vdd}
rcnten cntens cnt_en 1k
vdiv divs 0 0
rdiv divs div 1k
vs0 s0s 0 0
rs0 s0s s0 1k
vs1 s1s 0 0
rs1 s1s s1 1k

* load the first value, then the second one during the second reset
vld0 ld0s 0 pwl(0 {vdd*(floor(load1/1)-2*floor(load1/2))} {reset2+tcq} {vdd*(floor(load1/1)-2*floor(load1/2))} {reset2+tcq+redge} {vdd*(floor(load2/1)-2*floor(load2/2))}) td={tstart}
rld0 ld0s ld0 1k
vld1 ld1s 0 pwl(0 {vdd*(floor(load1/2)-2*floor(load1/4))} {reset2+tcq} {vdd*(floor(load1/2)-2*floor(load1/4))} {reset2+tcq+redge} {vdd*(floor(load2/2)-2*floor(load2/4))}) td={tstart}
rld1 ld1s ld1 1k
vld2 ld2s 0 pwl(0 {vdd*(floor(load1/4)-2*floor(load1/8))} {reset2+tcq} {vdd*(floor(load1/4)-2*floor(load1/8))} {reset2+tcq+redge} {vdd*(floor(load2/4)-2*floor(load2/8))}) td={tstart}
rld2 ld2s ld2 1k
vld3 ld3s 0 pwl(0 {vdd*(floor(load1/8)-2*floor(load1/16))} {reset2+tcq} {vdd*(floor(load1/8)-2*floor(load1/16))} {reset2+tcq+redge} {vdd*(floor(load2/8)-2*floor(load2/16))}) td={tstart}
rld3 ld3s ld3 1k
vld4 ld4s 0 pwl(0 {vdd*(floor(load1/16)-2*floor(load1/32))} {reset2+tcq} {vdd*(floor(load1/16)-2*floor(load1/32))} {reset2+tcq+redge} {vdd*(floor(load2/16)-2*floor(load2/32))}) td={tstart}
rld4 ld4s ld4 1k
vld5 ld5s 0 pwl(0 {vdd*(floor(load1/32)-2*floor(load1/64))} {reset2+tcq} {vdd*(floor(load1/32)-2*floor(load1/64))} {reset2+tcq+redge} {vdd*(floor(load2/32)-2*floor(load2/64))}) td={tstart}
rld5 ld5s ld5 1k
vld6 ld6s 0 pwl(0 {vdd*(floor(load1/64)-2*floor(load1/128))} {reset2+tcq} {vdd*(floor(load1/64)-2*floor(load1/128))} {reset2+tcq+redge} {vdd*(floor(load2/64)-2*floor(load2/128))}) td={tstart}
rld6 ld6s ld6 1k
vld7 ld7s 0 pwl(0 {vdd*(floor(load1/128)-2*floor(load1/256))} {reset2+tcq} {vdd*(floor(load1/128)-2*floor(load1/256))} {reset2+tcq+redge} {vdd*(floor(load2/128)-2*floor(load2/256))}) td={tstart}
rld7 ld7s ld7 1k
vld8 ld8s 0 pwl(0 {vdd*(floor(load1/256)-2*floor(load1/512))} {reset2+tcq} {vdd*(floor(load1/256)-2*floor(load1/512))} {reset2+tcq+redge} {vdd*(floor(load2/256)-2*floor(load2/512))}) td={tstart}
rld8 ld8s ld8 1k

* place the blocks as in the loop during the search
xbias vdd 0 en run ib_pump ib_ring crebs_bias
xvco vdd 0 vtune ib_ring b0 b1 b2 b3 ck crebs_vco
xpresc vdd 0 ck mc rst pck crebs_presc
xcount vdd 0 pck rst cnt_en div ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 mc tc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 crebs_pcnt
xflop vdd 0 tc win clr early crebs_wflop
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

* load ck with the output buffer's first stage, tc with the detector input, and the logic inputs
Nbufp bufin ck vdd vdd pmos_lvt nfin=3 l=21n
Nbufn bufin ck 0 0 nmos_lvt nfin=1 l=21n
cbuf bufin 0 1f
ctc tc 0 2f
cearly early 0 1f
cq0 q0 0 0.5f
cq1 q1 0 0.5f
cq2 q2 0 0.5f
cq3 q3 0 0.5f
cq4 q4 0 0.5f
cq5 q5 0 0.5f
cq6 q6 0 0.5f
cq7 q7 0 0.5f
cq8 q8 0 0.5f

* carry the stop time into the control block
vstop tstopn 0 {tstart+tstop}

* Start from zero with uic, since neither the ring nor the TSPC nodes have a usable operating point.
* The ring gets a lopsided start. vstart presets the filter for the short band probes.
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0 v(vtune)={vstart} v(vc1)={vstart}

.options method=trap rshunt=1e11
.tran {tstep} {tstart+tstop} 0 {tstep} uic

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
wrdata search_wave.txt v(ck) v(pck) v(tc) v(early) v(win) v(rst) v(hold) v(vtune)
.endc
.end

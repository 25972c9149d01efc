* CREBS divider fit, edge counts and delays from reset
.include header.spice
.include cells.spice

.param fck=5g
.param search_load=3
.param count=3
.param swallow=1
.param trst=1.2n
.param tswitch=5.2n
.param trelease=6.2n
.param tstop=13n
.param tramp=2n
.param tstart=3n
.param tstep=4p
.csparam tstop={tstart+tstop}

* drive ck through an inverter
.subckt divider_fit_drive vdd vss a y
Np y a vdd vdd pmos_lvt nfin=3 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends divider_fit_drive

* ramp the supply from 0 V with the resets held, then start the bench at tstart
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vck ckin 0 pulse(0 {vdd} {tstart+0.2n} 20p 20p {0.5/fck-20p} {1/fck})
xdrive vdd 0 ckin ck divider_fit_drive

* count search_load in search mode, then reset into divide mode
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+25p} 0 {tswitch-0.2n} 0 {tswitch-0.2n+25p} {vdd} {trelease} {vdd} {trelease+25p} 0) td={tstart}
rrst rsts rst 1k
ven ens 0 {vdd}
ren ens en 1k
vdiv divs 0 pwl(0 0 {tswitch} 0 {tswitch+25p} {vdd}) td={tstart}
rdiv divs divn 1k
vs0 s0s 0 pwl(0 0 {tswitch} 0 {tswitch+25p} {(swallow-2*floor(swallow/2))*vdd}) td={tstart}
rs0 s0s s0 1k
vs1 s1s 0 pwl(0 0 {tswitch} 0 {tswitch+25p} {floor(swallow/2)*vdd}) td={tstart}
rs1 s1s s1 1k
vwin wins 0 {vdd}
rwin wins win 1k
vclr clrs 0 pwl(0 {vdd} {trst} {vdd} {trst+25p} 0) td={tstart}
rclr clrs clr 1k
vld0 ld0s 0 pwl(0 {vdd*(floor(search_load/1)-2*floor(search_load/2))} {tswitch} {vdd*(floor(search_load/1)-2*floor(search_load/2))} {tswitch+25p} {vdd*(floor(count/1)-2*floor(count/2))}) td={tstart}
rld0 ld0s ld0 1k
vld1 ld1s 0 pwl(0 {vdd*(floor(search_load/2)-2*floor(search_load/4))} {tswitch} {vdd*(floor(search_load/2)-2*floor(search_load/4))} {tswitch+25p} {vdd*(floor(count/2)-2*floor(count/4))}) td={tstart}
rld1 ld1s ld1 1k
vld2 ld2s 0 pwl(0 {vdd*(floor(search_load/4)-2*floor(search_load/8))} {tswitch} {vdd*(floor(search_load/4)-2*floor(search_load/8))} {tswitch+25p} {vdd*(floor(count/4)-2*floor(count/8))}) td={tstart}
rld2 ld2s ld2 1k
vld3 ld3s 0 pwl(0 {vdd*(floor(search_load/8)-2*floor(search_load/16))} {tswitch} {vdd*(floor(search_load/8)-2*floor(search_load/16))} {tswitch+25p} {vdd*(floor(count/8)-2*floor(count/16))}) td={tstart}
rld3 ld3s ld3 1k
vld4 ld4s 0 pwl(0 {vdd*(floor(search_load/16)-2*floor(search_load/32))} {tswitch} {vdd*(floor(search_load/16)-2*floor(search_load/32))} {tswitch+25p} {vdd*(floor(count/16)-2*floor(count/32))}) td={tstart}
rld4 ld4s ld4 1k
vld5 ld5s 0 pwl(0 {vdd*(floor(search_load/32)-2*floor(search_load/64))} {tswitch} {vdd*(floor(search_load/32)-2*floor(search_load/64))} {tswitch+25p} {vdd*(floor(count/32)-2*floor(count/64))}) td={tstart}
rld5 ld5s ld5 1k
vld6 ld6s 0 pwl(0 {vdd*(floor(search_load/64)-2*floor(search_load/128))} {tswitch} {vdd*(floor(search_load/64)-2*floor(search_load/128))} {tswitch+25p} {vdd*(floor(count/64)-2*floor(count/128))}) td={tstart}
rld6 ld6s ld6 1k
vld7 ld7s 0 pwl(0 {vdd*(floor(search_load/128)-2*floor(search_load/256))} {tswitch} {vdd*(floor(search_load/128)-2*floor(search_load/256))} {tswitch+25p} {vdd*(floor(count/128)-2*floor(count/256))}) td={tstart}
rld7 ld7s ld7 1k
vld8 ld8s 0 pwl(0 {vdd*(floor(search_load/256)-2*floor(search_load/512))} {tswitch} {vdd*(floor(search_load/256)-2*floor(search_load/512))} {tswitch+25p} {vdd*(floor(count/256)-2*floor(count/512))}) td={tstart}
rld8 ld8s ld8 1k

* connect the prescaler, counter and window flop as in the loop
xpresc vdd 0 ck mc rst pck crebs_presc
xcount vdd 0 pck rst en divn ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 mc tc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 crebs_pcnt
xflop vdd 0 tc win clr early crebs_wflop
ctc tc 0 2f
cearly early 0 1f

* Start from zero on every node, because the dynamic prescaler nodes leave no operating point.
* Merge breakpoints closer than 10 fs, since trap stopped on a time step too small after a ck edge.
.options method=trap rshunt=1e11 minbreak=1e-14
.tran {tstep} {tstart+tstop} 0 {tstep} uic

.control
run
let last = length(time) - 1
let t_end = time[last]
echo "t_end = $&t_end"
echo "t_stop = $&tstop"
wrdata divider_fit.txt v(ck) v(pck) v(tc) v(early) v(rst)
.endc
.end

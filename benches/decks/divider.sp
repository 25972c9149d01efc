* CREBS divider testbench
.include header.spice
.include cells.spice

.param fck=5g
.param first=1
.param load=4
.param swallow=3
.param div=1
.param tstop=20n
.param tramp=2n
.param tstart=3n
.param tstep=1p
.param trst=1n
.param tld=1.2n

* drive ck through an inverter
.subckt divider_drive vdd vss a y
Np y a vdd vdd pmos_lvt nfin=3 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends divider_drive

* ramp the supply from 0 V with the resets held, then start the bench at tstart
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vck ckin 0 pulse(0 {vdd} {tstart+0.2n} 20p 20p {0.5/fck-20p} {1/fck})
xdrive vdd 0 ckin ck divider_drive

* drive the controls through 1 kOhm
* ld holds first through reset, so that the first terminal count comes early, and M from tld on.
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+25p} 0) td={tstart}
rrst rsts rst 1k
ven ens 0 {vdd}
ren ens en 1k
vdiv divs 0 {div*vdd}
rdiv divs divn 1k
vs0 s0s 0 {(swallow-2*floor(swallow/2))*vdd}
rs0 s0s s0 1k
vs1 s1s 0 {floor(swallow/2)*vdd}
rs1 s1s s1 1k
vld0 ld0s 0 pwl(0 {(floor(first/1)-2*floor(first/2))*vdd} {tld} {(floor(first/1)-2*floor(first/2))*vdd} {tld+25p} {(floor(load/1)-2*floor(load/2))*vdd}) td={tstart}
rld0 ld0s ld0 1k
vld1 ld1s 0 pwl(0 {(floor(first/2)-2*floor(first/4))*vdd} {tld} {(floor(first/2)-2*floor(first/4))*vdd} {tld+25p} {(floor(load/2)-2*floor(load/4))*vdd}) td={tstart}
rld1 ld1s ld1 1k
vld2 ld2s 0 pwl(0 {(floor(first/4)-2*floor(first/8))*vdd} {tld} {(floor(first/4)-2*floor(first/8))*vdd} {tld+25p} {(floor(load/4)-2*floor(load/8))*vdd}) td={tstart}
rld2 ld2s ld2 1k
vld3 ld3s 0 pwl(0 {(floor(first/8)-2*floor(first/16))*vdd} {tld} {(floor(first/8)-2*floor(first/16))*vdd} {tld+25p} {(floor(load/8)-2*floor(load/16))*vdd}) td={tstart}
rld3 ld3s ld3 1k
vld4 ld4s 0 pwl(0 {(floor(first/16)-2*floor(first/32))*vdd} {tld} {(floor(first/16)-2*floor(first/32))*vdd} {tld+25p} {(floor(load/16)-2*floor(load/32))*vdd}) td={tstart}
rld4 ld4s ld4 1k
vld5 ld5s 0 pwl(0 {(floor(first/32)-2*floor(first/64))*vdd} {tld} {(floor(first/32)-2*floor(first/64))*vdd} {tld+25p} {(floor(load/32)-2*floor(load/64))*vdd}) td={tstart}
rld5 ld5s ld5 1k
vld6 ld6s 0 pwl(0 {(floor(first/64)-2*floor(first/128))*vdd} {tld} {(floor(first/64)-2*floor(first/128))*vdd} {tld+25p} {(floor(load/64)-2*floor(load/128))*vdd}) td={tstart}
rld6 ld6s ld6 1k
vld7 ld7s 0 pwl(0 {(floor(first/128)-2*floor(first/256))*vdd} {tld} {(floor(first/128)-2*floor(first/256))*vdd} {tld+25p} {(floor(load/128)-2*floor(load/256))*vdd}) td={tstart}
rld7 ld7s ld7 1k
vld8 ld8s 0 pwl(0 {(floor(first/256)-2*floor(first/512))*vdd} {tld} {(floor(first/256)-2*floor(first/512))*vdd} {tld+25p} {(floor(load/256)-2*floor(load/512))*vdd}) td={tstart}
rld8 ld8s ld8 1k

* connect the prescaler and counter as in the loop
xpresc vdd 0 ck mc rst pck crebs_presc
xcount vdd 0 pck rst en divn ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 mc tc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 crebs_pcnt
ctc tc 0 2f

* Start from zero on every node, because the dynamic prescaler nodes leave no operating point at -40 C.
.options method=trap rshunt=1e11
.csparam tstop={tstart+tstop}
.tran {tstep} {tstart+tstop} 0 {tstep} uic

.control
run
let last = length(time) - 1
let t_end = time[last]
echo "t_end = $&t_end"
echo "t_stop = $&tstop"
wrdata divider_wave.txt v(ck) v(pck) v(mc) v(tc)
.endc
.end

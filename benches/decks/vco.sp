* CREBS oscillator bench
.include header.spice
.include cells.spice

.param code=0
.param vt1=0.20
.param vt2={0.3286*vdd}
.param vt3={0.5*vdd}
.param vt4={0.6714*vdd}
.param vt5=0.50
.param vt6={vdd}
.param tfirst=8n
.param tseg=2.5n
.param tstop=23n
.param tstep=3p
.param redge=25p

* give the ring and buffer their own supply
vring vddr 0 {vdd}
vbias vddb 0 {vdd}
vfix vddf 0 {vdd}

* drive enable and band code through 1 kOhm
ven ens 0 pwl(0 0 0.5n 0 {0.5n+redge} {vdd})
ren ens en 1k
vb0 bs0 0 {vdd*(code-2*floor(code/2))}
vb1 bs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 bs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 bs3 0 {vdd*floor(code/8)}
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k
rb3 bs3 b3 1k

* step vtune through six levels from a source through 1 kOhm
vtn vts 0 pwl(0 {vt1} {tfirst} {vt1} {tfirst+redge} {vt2} {tfirst+tseg} {vt2} {tfirst+tseg+redge} {vt3}
+ {tfirst+2*tseg} {vt3} {tfirst+2*tseg+redge} {vt4} {tfirst+3*tseg} {vt4} {tfirst+3*tseg+redge} {vt5}
+ {tfirst+4*tseg} {vt5} {tfirst+4*tseg+redge} {vt6})
rtn vts vtune 1k

* place the blocks
xbias vddb 0 en 0 ibp ibr crebs_bias
xvco vddr 0 vtune ibr b0 b1 b2 b3 ck crebs_vco
xbuf vddr 0 ck out crebs_buf

* terminate the pump reference in eight one-fin diodes
Npd1 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd2 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd3 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd4 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd5 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd6 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd7 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd8 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n

* load ck like a prescaler and out with 50 fF
Nplp pl ck vddf vddf pmos_lvt nfin=2 l=21n
Npln pl ck 0 0 nmos_lvt nfin=2 l=21n
cpl pl 0 1f
cout out 0 50f

* carry the stop time into the control block
vstop tstopn 0 {tstop}

* Start from a lopsided state with uic, because the ring's DC solution is its metastable point.
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0

.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
wrdata vco_wave.txt v(ck) v(out) i(vring)
.endc
.end

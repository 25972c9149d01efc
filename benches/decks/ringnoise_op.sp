* CREBS ring operating point for the current-noise bench
.include header.spice
.include cells.spice

.param code=0
.param vt={0.5*vdd}
.param tstop=10n
.param tstep=3p
.param redge=25p

* give the ring its own supply
vring vddr 0 {vdd}
vbias vddb 0 {vdd}

* drive enable, band code and vtune through 1 kOhm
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
vtn vts 0 {vt}
rtn vts vtune 1k

* place the blocks
xbias vddb 0 en 0 ibp ibr crebs_bias
xvco vddr 0 vtune ibr b0 b1 b2 b3 ck crebs_vco

* terminate the pump reference like the pump's diode
Npd1 ibp ibp vddb vddb pmos_lvt nfin=8 l=21n

* load ck like the prescaler and the buffer
Nplp pl ck vddr vddr pmos_lvt nfin=2 l=21n
Npln pl ck 0 0 nmos_lvt nfin=2 l=21n
cpl pl 0 1f
Nbfp bf ck vddr vddr pmos_lvt nfin=2 l=21n
Nbfn bf ck 0 0 nmos_lvt nfin=2 l=21n
cbf bf 0 1f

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
wrdata ringnoise_op.txt v(ck) v(xvco.vp) i(vring)
.endc
.end

* CREBS ring current operating point
.include header.spice
.include cells.spice

.param code=3
.param vt={0.5*vdd}
.param tstop=10n
.param tstep=3p

* give the ring its own supply, enable the bias, hold the band and vtune
vring vddr 0 {vdd}
vbias vddb 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}
vtn vtune 0 {vt}

* place the bias and the running ring
xbias vddb 0 en ibp ibr crebs_bias
xvco vddr 0 vtune ibr b0 b1 b2 b3 ck crebs_vco
Npd1 ibp ibp vddb vddb pmos_lvt nfin=8 l=21n
cck ck 0 2f
vstop tstopn 0 {tstop}

* Start lopsided, because the ring's DC solution is its metastable point.
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
wrdata ringnoise_op.txt v(xvco.vp) i(vring)
.endc
.end

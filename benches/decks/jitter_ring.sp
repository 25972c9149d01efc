* CREBS ring impulse sensitivity, charge kicks into one ring node
.include header.spice
.include cells.spice
.include kicks.spice

.param code=0
.param vt=0.35
.param tstop=20n
.param tstep=1p

* give the ring and buffer their own supply
vring vddr 0 {vdd}
vbias vddb 0 {vdd}
vfix vddf 0 {vdd}

* read the buffer's share of the ring supply apart
vbufsense vddr vddk 0

* enable the bias and drive the band code through 1 kOhm
ven ens 0 {vdd}
ren ens en 1k
vb0 bs0 0 {vdd*(code-2*floor(code/2))}
vb1 bs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 bs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 bs3 0 {vdd*floor(code/8)}
rb0 bs0 b0 1k
rb1 bs1 b1 1k
rb2 bs2 b2 1k
rb3 bs3 b3 1k

* hold vtune at the locked voltage through 1 kOhm
vtn vts 0 {vt}
rtn vts vtune 1k

* place the blocks
xbias vddb 0 en en ibp ibr crebs_bias
xvco vddr 0 vtune ibr b0 b1 b2 b3 ck crebs_vco
xbuf vddk 0 ck out crebs_buf

* terminate the pump reference like the pump's diode
Npd1 ibp ibp vddb vddb pmos_lvt nfin=8 l=21n

* load ck like a prescaler and out with 50 fF
Nplp pl ck vddf vddf pmos_lvt nfin=2 l=21n
Npln pl ck 0 0 nmos_lvt nfin=2 l=21n
cpl pl 0 1f
cout out 0 50f

* carry the stop time into the control block
vstop tstopn 0 {tstop}

* Start the bias at its operating point with the ring held lopsided, as the ring fit does, so
* that the slow filter on ib_ring has nothing left to settle.
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0
.options method=trap rshunt=1e11 minbreak=1e-14
.tran {tstep} {tstop} 0 {tstep}

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
wrdata jitter_ring.txt v(ck) v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vp) v(ibr) i(vring) i(vbufsense) i(vbias)
.endc
.end

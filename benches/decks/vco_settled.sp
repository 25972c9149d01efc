* CREBS oscillator bench, bias settled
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
.param force=0
.param vforce=0.35

* give the ring and buffer their own supply
vring vddr 0 {vdd}
vbias vddb 0 {vdd}
vfix vddf 0 {vdd}

* hold enable high and drive the band code through 1 kOhm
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

* step vtune through six levels from a source through 1 kOhm
vtn vts 0 pwl(0 {vt1} {tfirst} {vt1} {tfirst+redge} {vt2} {tfirst+tseg} {vt2} {tfirst+tseg+redge} {vt3}
+ {tfirst+2*tseg} {vt3} {tfirst+2*tseg+redge} {vt4} {tfirst+3*tseg} {vt4} {tfirst+3*tseg+redge} {vt5}
+ {tfirst+4*tseg} {vt5} {tfirst+4*tseg+redge} {vt6})
rtn vts vtune 1k

* force ib_ring to a given level when asked
vforce ibforced 0 {vforce}
rforce ibforced ibr {force > 0.5 ? 1 : 1e15}
* Start the operating point's search from the forced level, because a forced run at ff (seed 6, code 0)
* finds no operating point without it.
.nodeset v(ibr)={vforce}

* set en as well on the bench's second attempt
.param ennodeset=0
.if (ennodeset == 1)
.nodeset v(en)={vdd}
.endif

* place the blocks
xbias vddb 0 en en ibp ibr crebs_bias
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

* Hold the ring lopsided through the operating point and release it at time 0. The bias starts
* from its operating point with the start-up boost idle, so ib_ring sits where its filter settles
* long after en, rather than where the boost copies leave it.
.ic v(xvco.n1)=0.5 v(xvco.n2)=0 v(xvco.n3)=0

* Tie every node to ground through 100 GOhm, as the pump decks do, because at ff and -40 C the
* filter node ib_ring and the off stacks of the bias cell leak so little that the operating point's
* search fails on some draws (seed 1, code 0). The shunt moves ib_ring by about 0.04 mV.
.options method=trap rshunt=1e11
.tran {tstep} {tstop} 0 {tstep}

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
let v_ring = v(ibr)[0]
let v_diode = v(xbias.diode)[0]
echo "t_stop = $&t_stop"
echo "v_ring = $&v_ring"
echo "v_diode = $&v_diode"
wrdata vco_wave.txt v(ck) v(out) i(vring)
.endc
.end

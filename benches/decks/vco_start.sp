* CREBS oscillator bench, bias start
.include header.spice
.include cells.spice

.param ten=0.5n
.param tbias=160n
.param trun=144n
.param tstep=3p
* The bench sets the step cap, 20 ps, or 10 ps and then 5 ps where a run still stops on a time step too small.
.param tmax=20p
.param redge=25p

* supply the bias
vbias vddb 0 {vdd}

* raise enable through 1 kOhm
ven ens 0 pwl(0 0 {ten} 0 {ten+redge} {vdd})
ren ens en 1k

* open the filter's bypass 36 reference cycles after en, as the sequencer does
vrun runs 0 pwl(0 0 {ten+trun} 0 {ten+trun+redge} {vdd})
rrun runs run 1k

* hold the steps to 5 ps through en's edge
* En's edge fails to converge at 20 ps steps, so the breakpoints of this source, which carries no
* signal, keep the steps at 5 ps or less for 1 ns from the edge.
vcomb comb 0 pulse(0 0 {ten} 2.5p 2.5p 0 5p 200)
rcomb comb 0 1k

* place the bias with the ring's filter capacitor
* The ring itself is left out, so the run can take long steps through the bias step, and its
* header's gate loads ib_ring with under 0.3% of this capacitor. The bias comes first, as in the
* other decks, so a mismatch seed gives it the same offsets.
xbias vddb 0 en run ibp ibr crebs_bias
cfilt ibr vddb {15p*cscale} $ crebs_vco's cfilt

* terminate the pump reference in eight one-fin diodes
Npd1 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd2 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd3 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd4 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd5 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd6 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd7 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n
Npd8 ibp ibp vddb vddb pmos_lvt nfin=1 l=21n

* carry the stop time into the control block
vstop tstopn 0 {ten+tbias}
vten tenn 0 {ten}

.options method=trap
.tran {tstep} {ten+tbias} 0 {tmax}

.control
run
let last = length(time) - 1
let t_end = time[last]
let t_stop = v(tstopn)[0]
let v_start = v(ibr)[last]
let v_diode_start = v(xbias.diode)[last]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
echo "v_start = $&v_start"
echo "v_diode_start = $&v_diode_start"

* time the bypass from en, where its gate falls through half the supply
let half = v(vddb)[0] / 2
meas tran t_fall when v(xbias.bypass)=$&half fall=1
let t_open = t_fall - v(tenn)[0]
echo "t_open = $&t_open"
wrdata vco_start.txt v(ibr) v(xbias.diode)
.endc
.end

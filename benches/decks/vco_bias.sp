* CREBS oscillator bench, bias alone
.include header.spice
.include cells.spice

.param tstop=23n
.param tstep=3p
.param redge=25p

* supply the bias
vbias vddb 0 {vdd}

* raise enable through 1 kOhm as the bench deck does
ven ens 0 pwl(0 0 0.5n 0 {0.5n+redge} {vdd})
ren ens en 1k

* place the bias with the ring's filter capacitor
* The band code does not change the bias, so one run serves all sixteen codes of the sweep. The ring's
* header is left out, and its charge through the gate no longer reaches ib_ring, which moves the band
* frequencies by up to about 1e-4 at tt.
xbias vddb 0 en 0 ibp ibr crebs_bias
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
vstop tstopn 0 {tstop}

* Start from zero with uic, as the bench deck does.
.options method=trap
.tran {tstep} {tstop} 0 {tstep} uic

.control
run
let t_end = time[length(time)-1]
let t_stop = v(tstopn)[0]
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
wrdata vco_bias.txt v(ibr)
.endc
.end

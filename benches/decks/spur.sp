* CREBS spur bench, detector, pump and filter held at the locked vtune
.include header.spice
.include cells.spice
.include bias.spice
.include edges.spice
.include held.spice

.param code=33
.param vlock=0.35
.param cycles=3
.param tfirst=1n
.param tref=4n
.param tmax=100p
.param tfine=2p
.param tsettle=4p
.param tlead=20p
.param preset=0
.csparam preset={preset}
.param reset=0
.param tramp=2n
.csparam reset={reset}
.param duty=0.25
.param redge=25p
* end just past the last quiet instant, a quarter period ahead of the next edge
.param tstop={tfirst-tref/4+cycles*tref+20p}
.csparam tstop={tstop}

* bench inverter for clock edges
.subckt spur_bench_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends spur_bench_inv

* The held start (reset = 1) ramps the supply from 0 V with the clear held, and the bench takes the
* detector's nodes at its end as held.spice for the operating point of every later run.
.if (reset == 1)
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
.else
vsupply vdd 0 {vdd}
.endif

* reference at 250 MHz, the divider's edges from edges.spice
vrefsrc refsrc 0 pulse({vdd} 0 {tfirst} {redge} {redge} {tref/2-redge} {tref})
xrefin vdd 0 refsrc ref spur_bench_inv
xfbin vdd 0 fbsrc fb spur_bench_inv

* release the clear half a nanosecond ahead of the first edges
vclrsrc clrsrc 0 pwl(0 {vdd} {tfirst-0.5n} {vdd} {tfirst-0.5n+redge} 0)
rclr clrsrc clr 1k

* pump enable and code through 1 kOhm
ren vdd en 1k
vcode0 c0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
rc0 c0src c0 1k
vcode1 c1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rc1 c1src c1 1k
vcode2 c2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rc2 c2src c2 1k
vcode3 c3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rc3 c3src c3 1k
vcode4 c4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rc4 c4src c4 1k
vcode5 c5src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rc5 c5src c5 1k

* pump, detector and filter
* The bias cell and the pump keep the pump bench's instance names, so that a seed gives their
* devices the same threshold draws in both benches.
xcp vdd 0 ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune crebs_cp
xpfd vdd 0 ref fb clr up upb dn dnb lk crebs_pfd
xlf vtune vc1 0 crebs_lf
clk lk 0 1f

* Bound the time step near every edge at the detector's inputs, because one Newton solve that
* fails across the detector's switching ends the run. The phase node of edges.spice rises
* through a fraction of 0.25 at the divider's edges.
Nguard phase spur_guard
.model spur_guard crebs_step_guard fine={tfine} settle={tsettle} coarse={tmax} lead={tlead}
+ tref={tfirst} period={tref} duty={duty}

* start at the locked vtune
.ic v(vtune)={vlock} v(vc1)={vlock}
.nodeset v(vtune)={vlock} v(vc1)={vlock} v(xcp.dump)={vlock}

* Merge source breakpoints closer than 10 fs, since the divider's edges can fall on the reference's.
.option method=trap minbreak=1e-14
.if (reset == 1)
.tran {tmax} {tstop} 0 {tmax} uic
.else
.tran {tmax} {tstop} 0 {tmax}
.endif

.control
run
let t_end = time[length(time)-1]
echo "t_end = $&t_end"
echo "t_stop = $&tstop"
wrdata spur.txt v(ref) v(fb) v(vtune) v(vc1)

* write every node of a preset run, whose first point is the operating point
if preset > 0
  set filetype=ascii
  write preset.raw
end
if reset > 0
  set filetype=ascii
  write reset.raw
end
.endc
.end

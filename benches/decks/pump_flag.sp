* CREBS pump bench, phase flag and reset width
.include header.spice
.include cells.spice
.include bias.spice

.param tstop=96n
.param tramp=2n
.param tstart=3n
.param tmax=2p
.param vstart=0.35
.param c0=1
.param c1=0
.param c2=0
.param c3=0
.param c4=0
.param c5=1
.csparam tstop={tstart+tstop}

* bench inverter for clock edges
.subckt pump_bench_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends pump_bench_inv

* ramp the supply from 0 V with the clear held, then start the bench at tstart
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* reference, 250 MHz, rising at the detector 2 ns + 4k ns after tstart
vrefsrc refsrc 0 pulse({vdd} 0 {tstart+2n} 25p 25p 1.975n 4n)
xrefin vdd 0 refsrc ref pump_bench_inv

* divider edges, one comparison a reference cycle
* Errors in ns, in order: 0 0 -1 -1 -0.2 -0.2 -0.1 -0.1 0.1 0.1 0.2 0.2 1 1 3 3 1 0.2 0.1
* -0.1 -0.2 -1 0. The driver measures each error again at the detector inputs.
vfbsrc fbsrc 0 pwl(
+ 0 {vdd} 2.000n {vdd} 2.025n 0 3.000n 0 3.025n {vdd}
+ 6.000n {vdd} 6.025n 0 7.000n 0 7.025n {vdd}
+ 9.000n {vdd} 9.025n 0 10.000n 0 10.025n {vdd}
+ 13.000n {vdd} 13.025n 0 14.000n 0 14.025n {vdd}
+ 17.800n {vdd} 17.825n 0 18.800n 0 18.825n {vdd}
+ 21.800n {vdd} 21.825n 0 22.800n 0 22.825n {vdd}
+ 25.900n {vdd} 25.925n 0 26.900n 0 26.925n {vdd}
+ 29.900n {vdd} 29.925n 0 30.900n 0 30.925n {vdd}
+ 34.100n {vdd} 34.125n 0 35.100n 0 35.125n {vdd}
+ 38.100n {vdd} 38.125n 0 39.100n 0 39.125n {vdd}
+ 42.200n {vdd} 42.225n 0 43.200n 0 43.225n {vdd}
+ 46.200n {vdd} 46.225n 0 47.200n 0 47.225n {vdd}
+ 51.000n {vdd} 51.025n 0 52.000n 0 52.025n {vdd}
+ 55.000n {vdd} 55.025n 0 56.000n 0 56.025n {vdd}
+ 61.000n {vdd} 61.025n 0 62.000n 0 62.025n {vdd}
+ 65.000n {vdd} 65.025n 0 66.000n 0 66.025n {vdd}
+ 67.000n {vdd} 67.025n 0 68.000n 0 68.025n {vdd}
+ 70.200n {vdd} 70.225n 0 71.200n 0 71.225n {vdd}
+ 74.100n {vdd} 74.125n 0 75.100n 0 75.125n {vdd}
+ 77.900n {vdd} 77.925n 0 78.900n 0 78.925n {vdd}
+ 81.800n {vdd} 81.825n 0 82.800n 0 82.825n {vdd}
+ 85.000n {vdd} 85.025n 0 86.000n 0 86.025n {vdd}
+ 90.000n {vdd} 90.025n 0 91.000n 0 91.025n {vdd} ) td={tstart}
xfbin vdd 0 fbsrc fb pump_bench_inv

* clear released between the first reference edge and the first divider edge
* Both first edges arrive together, so the clear is released 1 ns ahead of them.
vclrsrc clrsrc 0 pwl(0 0 {tramp} {vdd} {tstart+1n} {vdd} {tstart+1.025n} 0)
rclr clrsrc clr 1k

* static controls through 1 kOhm
ren vdd en 1k
vcode0 c0src 0 {c0*vdd}
rc0 c0src c0 1k
vcode1 c1src 0 {c1*vdd}
rc1 c1src c1 1k
vcode2 c2src 0 {c2*vdd}
rc2 c2src c2 1k
vcode3 c3src 0 {c3*vdd}
rc3 c3src c3 1k
vcode4 c4src 0 {c4*vdd}
rc4 c4src c4 1k
vcode5 c5src 0 {c5*vdd}
rc5 c5src c5 1k

* detector, pump and filter
xpfd vdd 0 ref fb clr up upb dn dnb lk crebs_pfd
xcp vdd 0 ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune crebs_cp
xlf vtune vc1 0 crebs_lf

* logic input on lk
clk lk 0 1f

* Start every node at 0 V with uic, the filter at vstart, so that no operating point is solved
* through the detector's dynamic nodes.
.ic v(vtune)={vstart} v(vc1)={vstart}
* Merge source breakpoints closer than 10 fs, because the zero-error divider edges fall
* on the reference edges and ngspice stalls on the pair.
.option method=trap minbreak=1e-14
.tran {tmax} {tstart+tstop} 0 {tmax} uic

.control
run
let flag_t_end = time[length(time)-1]
let flag_t_stop = tstop
echo "flag.t_end = $&flag_t_end"
echo "flag.t_stop = $&flag_t_stop"
wrdata flag.txt v(ref) v(fb) v(up) v(dn) v(lk) v(vtune)
.endc
.end

* CREBS detector fit, reset width and flag threshold
.include header.spice
.include cells.spice

.param tstop=100n
.param tmax=5p
.param tramp=2n
.param tstart=3n
.csparam tstop={tstart+tstop}

* bench inverter for clock edges
.subckt pfd_fit_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends pfd_fit_inv

* steering switch gate, eight fins of the pump's switch and one of the other kind
.subckt pfd_fit_pload vdd vss a
Np y a vdd vdd pmos_slvt nfin=8 l=21n
Nn y a vss vss nmos_slvt nfin=1 l=21n
cy y vss 1f
.ends pfd_fit_pload
.subckt pfd_fit_nload vdd vss a
Np y a vdd vdd pmos_slvt nfin=1 l=21n
Nn y a vss vss nmos_slvt nfin=8 l=21n
cy y vss 1f
.ends pfd_fit_nload

* ramp the supply from 0 V with the clear held, then start the fit at tstart
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* reference, 250 MHz, rising at the detector 2 ns + 4k ns after tstart
vrefsrc refsrc 0 pulse({vdd} 0 {tstart+2n} 25p 25p 1.975n 4n)
xrefin vdd 0 refsrc ref pfd_fit_inv
cref ref 0 {cwire}

* divider edges, written by the driver from tstart on
.include pfd_edges.spice
xfbin vdd 0 fbsrc fb pfd_fit_inv
cfb fb 0 {cwire}

* clear released 1 ns ahead of the first comparison
vclrsrc clrsrc 0 pwl(0 0 {tramp} {vdd} {tstart+1n} {vdd} {tstart+1.025n} 0)
rclr clrsrc clr 1k

* detector, loaded by the pump's steering switches and a logic input
xpfd vdd 0 ref fb clr up upb dn dnb lk crebs_pfd
xlup vdd 0 upb pfd_fit_pload
xlupb vdd 0 up pfd_fit_pload
xldn vdd 0 dn pfd_fit_nload
xldnb vdd 0 dnb pfd_fit_nload
clk lk 0 1f

* Merge source breakpoints closer than 10 fs, because zero-error divider edges fall on
* the reference edges and ngspice stalls on the pair.
.option method=trap minbreak=1e-14

* Start every node at 0 V with uic, so that no operating point is solved through the detector's
* dynamic nodes.
.tran {tmax} {tstart+tstop} 0 {tmax} uic

.control
run
let pfd_t_end = time[length(time)-1]
let pfd_t_stop = tstop
echo "pfd.t_end = $&pfd_t_end"
echo "pfd.t_stop = $&pfd_t_stop"
wrdata pfd.txt v(ref) v(fb) v(up) v(dn) v(lk)
.endc
.end

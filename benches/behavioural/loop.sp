* CREBS behavioural loop
.include header.spice
.include cells.spice

.param tstop=400n
.param tmax=1p
.param tref=4n
.param trst=0.5n
.param tclr=1n
.param vpreset=0.35
.param pump_on=1
.param f0=5g
.param v0=0.35
.param kvco=4g
.param icp=41.25u
.param treset=80p
.param reset=0
.param tramp=2n
.csparam tstop={tstop}
.csparam reset={reset}

* supply the IP alone
* The held start (reset = 1) ramps both from 0 V with every reset and clear held, and the bench takes
* the logic's nodes at its end as reset.spice. Every other run holds them there while ngspice solves
* its operating point.
.if (reset == 1)
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbench drive 0 pwl(0 0 {tramp} {vdd})
.else
vsupply vdd 0 {vdd}
vbench drive 0 {vdd}
.endif

* drive reference, reset, clear and controls through 1 kOhm
vref refsrc 0 pulse(0 {vdd} {tref} 25p 25p 1.975n 4n)
rref refsrc ref 1k
cref ref 0 2f
vrst rstsrc 0 pwl(0 {vdd} {trst} {vdd} {trst+25p} 0)
rrst rstsrc rst 1k
vclr clrsrc 0 pwl(0 {vdd} {tclr} {vdd} {tclr+25p} 0)
rclr clrsrc clr 1k
vpumpen pumpsrc 0 {pump_on*vdd}
rpumpen pumpsrc pump_en 1k
rhigh drive high 1k
rlow 0 low 1k

* close the loop at N = 20 (M = 5, S = 0), band 0 and pump code 33
* The pump's code is wired to 33, so its unit carries the pump current.
xbias vdd 0 high high ib_pump ib_ring crebs_bias_model
xvco vdd 0 vtune ib_ring low low low low ck crebs_vco_model f0={f0} v0={v0} kvco={kvco}
xbuf vdd 0 ck out crebs_buf_model
cout out 0 50f
xpresc vdd 0 ck mc rst pck crebs_presc_model
xpcnt vdd 0 pck rst high high high low high low low low low low low low low mc fdiv
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 crebs_pcnt_model
xwflop vdd 0 fdiv low high early crebs_wflop_model
xpfd vdd 0 ref fdiv clr up upb dn dnb lk crebs_pfd_model treset={treset}
xcp vdd 0 ib_pump pump_en up upb dn dnb high low low low low high vtune crebs_cp_model unit={icp/33}
xhold vdd 0 low low low low vtune vc1 crebs_hold_model
xlf vtune vc1 0 crebs_lf

.ic v(vtune)={vpreset} v(vc1)={vpreset}
.include reset.spice
.option method=trap
.if (reset == 1)
.tran {tmax} {tstop} 0 {tmax} uic
.else
.tran {tmax} {tstop} 0 {tmax}
.endif

.control
run
let t_end = time[length(time)-1]
let t_stop = tstop
echo "t_end = $&t_end"
echo "t_stop = $&t_stop"
if reset > 0
  set filetype=ascii
  write reset.raw
end
wrdata loop.txt v(ref) v(fdiv) v(vtune) v(out) i(vsupply) v(vc1)
.endc
.end

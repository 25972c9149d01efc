* CREBS closed loop with the ring and divider fitted
.include header.spice
.include cells.spice
.include table.spice
.include top.spice

.param tstop=340n
.param tmax=50p
.param tfine=2p
.param tsettle=4p
.param tref=4n
.param tclr=1.5n
.param vpreset=0.35
.param pump_on=1
.param fnom=5
.param ratio=20
.param tgrid=1n
.param tdelay=100p
.param b0=0
.param b1=0
.param b2=0
.param b3=0
.param c0=1
.param c1=0
.param c2=0
.param c3=0
.param c4=0
.param c5=1
.param reset=0
.param tramp=2n
.csparam tstop={tstop}
.csparam reset={reset}

* supply the IP alone, the stimulus from its own supply
* The held start (reset = 1) ramps both from 0 V with every reset and clear held, and the bench takes
* the logic's nodes at its end as reset.spice. Every other run starts there at full supply.
.if (reset == 1)
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbench drive 0 pwl(0 0 {tramp} {vdd})
.else
vsupply vdd 0 {vdd}
vbench drive 0 {vdd}
.endif

* drive the 250 MHz reference with 25 ps edges
vref refsrc 0 pulse(0 {vdd} {tref} 25p 25p 1.975n 4n)
rref refsrc ref 1k

* release the detector clear
vclr clrsrc 0 pwl(0 {vdd} {tclr} {vdd} {tclr+25p} 0)
rclr clrsrc pfd_clr 1k

* hold the static controls through 1 kOhm
vpump pumpsrc 0 {pump_on*vdd}
rpump pumpsrc pump_en 1k
vband0 b0src 0 {b0*vdd}
rb0 b0src b0 1k
vband1 b1src 0 {b1*vdd}
rb1 b1src b1 1k
vband2 b2src 0 {b2*vdd}
rb2 b2src b2 1k
vband3 b3src 0 {b3*vdd}
rb3 b3src b3 1k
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
rhigh drive high 1k
rlow 0 low 1k

* close the loop with the stand-in in place of ring, buffer, prescaler, counter and window flop
xtop vdd 0 ref high high pump_en b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 low low low low
+ low high high high low high low low low low low low low low low high pfd_clr
+ out fdiv lk early q0 q1 q2 q3 q4 q5 q6 q7 q8 vtune crebs_top

* load the detector's flag and the unused outputs
cfdiv fdiv 0 1f
clk lk 0 1f
rout out 0 1meg
rearly early 0 1meg
rq0 q0 0 1meg
rq1 q1 0 1meg
rq2 q2 0 1meg
rq3 q3 0 1meg
rq4 q4 0 1meg
rq5 q5 0 1meg
rq6 q6 0 1meg
rq7 q7 0 1meg
rq8 q8 0 1meg

* preset the filter, the pump and the bias, and the logic in its reset state, starting with uic
.ic v(vtune)={vpreset} v(xtop.vc1)={vpreset}
.if (reset == 0)
.ic v(vdd)={vdd}
.endif
.include reset.spice
.include preset.spice
.option method=trap
.tran {tmax} {tstop} 0 {tmax} uic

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
wrdata loop_a.txt v(ref) v(fdiv) v(vtune) v(xtop.vc1) xtop.xringdiv.freq
.endc
.end

* CREBS phase detector stand-in
.subckt crebs_pfd_model vdd vss ref fb clr up upb dn dnb lk treset=80p rise=20p
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func mgate(x) {0.5*(1-tanh(100*(x/v(vdd,vss)-0.35)))}
.func sgate(x) {0.5*(1+tanh(100*(x/v(vdd,vss)-0.65)))}
.func low(x) {0.5*(1-tanh(100*(x-0.35)))}
.func high(x) {0.5*(1+tanh(100*(x-0.65)))}

* delay the reset on a matched line
* An RC delay would release the clear before the states had fallen, so a line gives the delay on both edges.
band both vss v=high(v(upstate,vss))*high(v(dnstate,vss))
rsend both sent 50
tdelay sent vss delayed vss z0=50 td={treset}
rload delayed vss 50
bclear clear vss v=1-(1-lvl(v(clr,vss)))*(1-0.5*(1+tanh(100*(v(delayed,vss)-0.25))))

* set up and dn on rising edges
bupm vss upmaster i=1m*((1-v(clear,vss))*mgate(v(ref,vss))*(1-v(upmaster,vss))-v(clear,vss)*v(upmaster,vss))
cupm upmaster vss 4f
rupm upmaster vss 1e12
bups vss upstate i=1m*((1-v(clear,vss))*sgate(v(ref,vss))*(v(upmaster,vss)-v(upstate,vss))-v(clear,vss)*v(upstate,vss))
cups upstate vss 4f
rups upstate vss 1e12
bdnm vss dnmaster i=1m*((1-v(clear,vss))*mgate(v(fb,vss))*(1-v(dnmaster,vss))-v(clear,vss)*v(dnmaster,vss))
cdnm dnmaster vss 4f
rdnm dnmaster vss 1e12
bdns vss dnstate i=1m*((1-v(clear,vss))*sgate(v(fb,vss))*(v(dnmaster,vss)-v(dnstate,vss))-v(clear,vss)*v(dnstate,vss))
cdns dnstate vss 4f
rdns dnstate vss 1e12

* drive the outputs
bup updrive vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(upstate,vss)-0.5)))
bupb upbdrive vss v=v(vdd,vss)*0.5*(1-tanh(20*(v(upstate,vss)-0.5)))
bdn dndrive vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(dnstate,vss)-0.5)))
bdnb dnbdrive vss v=v(vdd,vss)*0.5*(1-tanh(20*(v(dnstate,vss)-0.5)))
rup updrive up 1k
cup up vss {rise/2.2/1k}
rupb upbdrive upb 1k
cupb upb vss {rise/2.2/1k}
rdn dndrive dn 1k
cdn dn vss {rise/2.2/1k}
rdnb dnbdrive dnb 1k
cdnb dnb vss {rise/2.2/1k}

* time the single-output stretch, 1 V a ns
bany any vss v=max(v(upstate,vss),0)+max(v(dnstate,vss),0)-max(v(upstate,vss),0)*max(v(dnstate,vss),0)
bwidth vss width i=4f*1e9*abs(v(upstate,vss)-v(dnstate,vss))-1m*low(v(any,vss))*v(width,vss)
cwidth width vss 4f
rwidth width vss 1e12

* latch the flag as each comparison ends
blkm vss lkmaster i=1m*high(v(any,vss))*(0.5*(1+tanh(200*(v(width,vss)-0.15)))-v(lkmaster,vss))
clkm lkmaster vss 4f
rlkm lkmaster vss 1e12
blks vss lkstate i=1m*low(v(any,vss))*(v(lkmaster,vss)-v(lkstate,vss))
clks lkstate vss 4f
rlks lkstate vss 1e12
blk lkdrive vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(lkstate,vss)-0.5)))
rlk lkdrive lk 1k
clk lk vss {rise/2.2/1k}
.ends crebs_pfd_model

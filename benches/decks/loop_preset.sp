* CREBS loop pump and bias preset
.include header.spice
.include cells.spice

.param vpreset=0.35
.param c0=1
.param c1=0
.param c2=0
.param c3=0
.param c4=0
.param c5=1

* hold vtune at the preset, controls through 1 kOhm
vsupply vdd 0 {vdd}
vbench drive 0 {vdd}
vtune vtunesrc 0 {vpreset}
rtune vtunesrc vtune 1k
rhigh drive high 1k
rlow 0 low 1k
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

* idle the bias and pump under their crebs_top names
xbias vdd 0 high ib_pump ib_ring crebs_bias
xcp vdd 0 ib_pump high low high low high c0 c1 c2 c3 c4 c5 vtune crebs_cp
cw_ib_pump ib_pump 0 {cwire}
cw_ib_ring ib_ring 0 {cwire}

* load ib_ring with the ring's filter capacitor
cfilt ib_ring 0 {15p*cscale}

.option rshunt=1e11

.control
op
print all
echo "t_end = 1"
echo "t_stop = 1"
.endc
.end

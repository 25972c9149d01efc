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
.param b0=0
.param b1=0
.param b2=0
.param b3=0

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
vband0 b0src 0 {b0*vdd}
rb0 b0src b0 1k
vband1 b1src 0 {b1*vdd}
rb1 b1src b1 1k
vband2 b2src 0 {b2*vdd}
rb2 b2src b2 1k
vband3 b3src 0 {b3*vdd}
rb3 b3src b3 1k

* idle the bias and pump under their crebs_top names
xbias vdd 0 high high ib_pump ib_ring crebs_bias
xcp vdd 0 ib_pump high low high low high c0 c1 c2 c3 c4 c5 vtune crebs_cp
cw_ib_pump ib_pump 0 {cwire}
cw_ib_ring ib_ring 0 {cwire}

* load ib_ring with the ring itself
* The fixed header's gate leakage lifts ib_ring by up to 3.7 mV through the bias cell's filter, as it
* does in the ring's fit. The ring sits at its metastable point here, and only ib_ring is kept.
xvco vdd 0 vtune ib_ring b0 b1 b2 b3 ck crebs_vco
* Guess the ring's metastable point, because at ff the gate-capacitor devices' floating internal
* nodes otherwise stop every homotopy of the operating point.
.nodeset v(xvco.vp)={0.62*vdd} v(xvco.n1)={0.31*vdd} v(xvco.n2)={0.31*vdd} v(xvco.n3)={0.31*vdd}

.option rshunt=1e11

.control
op
print all
echo "t_end = 1"
echo "t_stop = 1"
.endc
.end

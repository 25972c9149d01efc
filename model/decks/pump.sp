* CREBS pump fit, steady currents against vtune
.include header.spice
.include cells.spice

.param code=33
.param vlow=0.05
.param vhigh=0.65
.param vstep=0.01
.csparam vddv={vdd}
.csparam vlowv={vlow}
.csparam vhighv={vhigh}
.csparam vstepv={vstep}

* bench inverter for the switch drive
.subckt pump_fit_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends pump_fit_inv

vsupply vdd 0 {vdd}

* bias cell, with the ring's filter capacitor on ib_ring
xbias vdd 0 vdd vdd ib_pump ib_ring crebs_bias
cringload ib_ring vdd {15p*cscale}

* up and down held on or off through inverters
vupsrc upsrc 0 {vdd}
xupin vdd 0 upsrc up pump_fit_inv
xupbin vdd 0 up upb pump_fit_inv
vdnsrc dnsrc 0 {vdd}
xdnin vdd 0 dnsrc dn pump_fit_inv
xdnbin vdd 0 dn dnb pump_fit_inv

* code bits from the code parameter, through 1 kOhm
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
ren vdd en 1k

* output held by the fixture source
xcp vdd 0 ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune crebs_cp
vfix vtune 0 {vlow}

* start the dump node near vtune, where the idle pump holds it, and the pump reference near its level
.nodeset v(xcp.dump)={vlow} v(ib_pump)={0.45*vdd} v(xbias.x)={0.5*vdd}
.option rshunt=1e11

.control
* up alone
alter vupsrc dc=0
alter vdnsrc dc=$&vddv
dc vfix $&vlowv $&vhighv $&vstepv
let iup = i(vfix)
wrdata pump_up.txt iup

* down alone
alter vupsrc dc=$&vddv
alter vdnsrc dc=0
dc vfix $&vlowv $&vhighv $&vstepv
let idn = -i(vfix)
wrdata pump_dn.txt idn
echo "t_end = 1"
echo "t_stop = 1"
.endc
.end

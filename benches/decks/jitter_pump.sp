* CREBS pump noise at lock, up and down both on
.include header.spice
.include cells.spice

.param code=33
.param vt=0.35

* bench inverter for the switch drive
.subckt jitter_pump_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends jitter_pump_inv

vsupply vdd 0 {vdd}

* bias cell, with the ring's filter capacitor on ib_ring
xbias vdd 0 vdd vdd ib_pump ib_ring crebs_bias
cringload ib_ring vdd {15p*cscale}

* up and down both on, as in the detector's reset overlap
vupsrc upsrc 0 0
xupin vdd 0 upsrc up jitter_pump_inv
xupbin vdd 0 up upb jitter_pump_inv
vdnsrc dnsrc 0 0
xdnin vdd 0 dnsrc dn jitter_pump_inv
xdnbin vdd 0 dn dnb jitter_pump_inv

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

* Hold vtune at the locked voltage through a 0 V sense source, so the pump's noise current flows
* through it and the noiseless CCVS makes it the output voltage (1 V a A).
xcp vdd 0 ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune crebs_cp
vfix vhold 0 dc {vt} ac 1
vsense vtune vhold dc 0
hsense iout 0 vsense 1

* start the dump node near vtune, where the idle pump holds it
.nodeset v(xcp.dump)={vt}
.options rshunt=1e11

.control
op
let idc = i(vsense)
echo "idc = $&idc"
noise v(iout) vfix dec 5 1e4 1e9 1
setplot noise1
let points = length(frequency)
echo "points = $&points"
set filetype=ascii
write jitter_pump.raw
.endc
.end

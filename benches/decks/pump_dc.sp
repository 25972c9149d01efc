* CREBS pump bench, steady currents
.include header.spice
.include cells.spice
.include bias.spice

.param code=33
.param vlow=0.2
.param vhigh=0.5
.param vstep=0.15
.csparam vddv={vdd}
.csparam vlowv={vlow}
.csparam vhighv={vhigh}
.csparam vstepv={vstep}

* bench inverter for the switch drive
.subckt pump_bench_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends pump_bench_inv

vsupply vdd 0 {vdd}

* up and down held on or off through inverters
vupsrc upsrc 0 {vdd}
xupin vdd 0 upsrc up pump_bench_inv
xupbin vdd 0 up upb pump_bench_inv
vdnsrc dnsrc 0 {vdd}
xdnin vdd 0 dnsrc dn pump_bench_inv
xdnbin vdd 0 dn dnb pump_bench_inv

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

* Tie every node to ground through 100 GOhm, as the pump fit does, because the DAC steered into
* the dump node is left with no current at all and the new sweep's first point then fails gmin stepping at ff.
.option rshunt=1e11

.control
* up alone
alter vupsrc dc=0
alter vdnsrc dc=$&vddv
dc vfix $&vlowv $&vhighv $&vstepv
let iup = i(vfix)
let up_points = length(iup)
echo "dc.up_points = $&up_points"
let iup_low = iup[0]
echo "dc.iup_low = $&iup_low"
let iup_mid = iup[1]
echo "dc.iup_mid = $&iup_mid"
let iup_high = iup[2]
echo "dc.iup_high = $&iup_high"

* down alone
alter vupsrc dc=$&vddv
alter vdnsrc dc=0
dc vfix $&vlowv $&vhighv $&vstepv
let idn = -i(vfix)
let dn_points = length(idn)
echo "dc.dn_points = $&dn_points"
let idn_low = idn[0]
echo "dc.idn_low = $&idn_low"
let idn_mid = idn[1]
echo "dc.idn_mid = $&idn_mid"
let idn_high = idn[2]
echo "dc.idn_high = $&idn_high"

.endc
.end

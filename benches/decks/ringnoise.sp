* CREBS ring current noise
.include header.spice
.include cells.spice

.param code=3
.param vt={0.5*vdd}
.param vpop=0.44

* give the ring its own supply, enable the bias, hold the band
vring vddr 0 {vdd}
vbias vddb 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}
vtn vtune 0 dc {vt} ac 1

* place the bias and the ring
xbias vddb 0 en en ibp ibr crebs_bias
xvco vddr 0 vtune ibr b0 b1 b2 b3 ck crebs_vco
Npd1 ibp ibp vddb vddb pmos_lvt nfin=8 l=21n
cck ck 0 2f

* Hold the ring's supply node at its running voltage and turn the stages' p devices off, so the
* whole header current flows through vhold and its noise can be read there. The held stages
* still leak a little into vhold, which the reading includes.
vhold xvco.vp 0 dc {vpop}
vn1 xvco.n1 0 dc {vdd}
vn2 xvco.n2 0 dc {vdd}
vn3 xvco.n3 0 dc {vdd}
hsense iout 0 vhold 1

* The start-up network's idle nodes leak too little at -40 C to set a level, so the operating
* point needs rshunt, as the divider decks do. Leave KLU off, because it breaks .noise.
.options rshunt=1e11

.control
op
let idc = i(vhold)
echo "idc = $&idc"
noise v(iout) vtn dec 20 1e5 1e9
setplot noise1
let points = length(frequency)
echo "points = $&points"
wrdata ringnoise.txt onoise_spectrum
.endc
.end

* CREBS ring stage noise at one bias point of the cycle
.include header.spice
.include cells.spice

.param code=0
.param vt=0.35
.param vib=0.33
.param vpop=0.44
.param vn1=0.2
.param vn2=0.2
.param vn3=0.2

* give the ring its own supply, hold the band, vtune and the fixed header's gate
vring vddr 0 {vdd}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*floor(code/8)}
vtn vtune 0 dc {vt}
vib ibr 0 dc {vib}

* place the ring
xvco vddr 0 vtune ibr b0 b1 b2 b3 ck crebs_vco
cck ck 0 2f

* Hold the ring's nodes and supply node at one point of the running cycle. The first stage's
* output n2 is held through a 0 V sense source, so every noise current into n2 flows through it
* and the noiseless CCVS makes it the output voltage (1 V a A). vp is held, so the headers'
* noise goes into vhold and is left to the current-path source.
vhold xvco.vp 0 dc {vpop}
vn1 xvco.n1 0 dc {vn1} ac 1
vn3 xvco.n3 0 dc {vn3}
vn2 n2hold 0 dc {vn2}
vsense xvco.n2 n2hold dc 0
hsense iout 0 vsense 1

* Leave KLU off, because it breaks .noise. The bench writes the solver's options.
.include stage_options.spice

.control
op
let idc = i(vsense)
echo "idc = $&idc"
noise v(iout) vn1 dec 10 1e4 1e9 1
setplot noise1
let points = length(frequency)
echo "points = $&points"
set filetype=ascii
write jitter_stage.raw
.endc
.end

* CREBS programmable counter stand-in
.subckt crebs_pcnt_model vdd vss pck rst en div ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 mc tc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 rise=20p
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func bit(x) {(x/v(vdd,vss) > 0.5 ? 1 : 0)}
.func mgate(x) {0.5*(1-tanh(100*(x/v(vdd,vss)-0.35)))}
.func sgate(x) {0.5*(1+tanh(100*(x/v(vdd,vss)-0.65)))}

* decode load value, swallow count and mode
bload load vss v=bit(v(ld0,vss))+2*bit(v(ld1,vss))+4*bit(v(ld2,vss))+8*bit(v(ld3,vss))+16*bit(v(ld4,vss))
+ +32*bit(v(ld5,vss))+64*bit(v(ld6,vss))+128*bit(v(ld7,vss))+256*bit(v(ld8,vss))
bswallow swallow vss v=bit(v(s0,vss))+2*bit(v(s1,vss))
bmode mode vss v=lvl(v(div,vss))

* count down, reloading after 1 or stopping at 0
bnext next vss v=(v(mode,vss) > 0.5 ? (v(state,vss) < 1.5 ? v(load,vss) : floor(v(state,vss)+0.5)-1)
+ : (v(state,vss) < 0.5 ? 0 : floor(v(state,vss)+0.5)-1))

* track in the master while pck is low, hold while en is low
bmaster vss master i=1m*((1-lvl(v(rst,vss)))*mgate(v(pck,vss))*(lvl(v(en,vss))*v(next,vss)
+ +(1-lvl(v(en,vss)))*floor(v(state,vss)+0.5)-v(master,vss))+lvl(v(rst,vss))*(v(load,vss)-v(master,vss)))
cmaster master vss 4f
rmaster master vss 1e12
bslave vss state i=1m*((1-lvl(v(rst,vss)))*sgate(v(pck,vss))*(v(master,vss)-v(state,vss))
+ +lvl(v(rst,vss))*(v(load,vss)-v(state,vss)))
cslave state vss 4f
rslave state vss 1e12

* flag state 1 (divide) or state 0 (search) on tc
btc tcdrive vss v=v(vdd,vss)*(v(mode,vss)*0.25*(1+tanh(20*(v(state,vss)-0.5)))*(1+tanh(20*(1.5-v(state,vss))))
+ +(1-v(mode,vss))*0.5*(1+tanh(20*(0.5-v(state,vss)))))
rtc tcdrive tc 1k
ctc tc vss {rise/2.2/1k}

* hold mc high for the first S prescaler cycles
bmc mcdrive vss v=v(vdd,vss)*v(mode,vss)*0.5*(1+tanh(20*(v(state,vss)-(v(load,vss)-v(swallow,vss)+0.5))))
rmc mcdrive mc 1k
cmc mc vss {rise/2.2/1k}

* drive the state bits
bq0 qd0 vss v=v(vdd,vss)*(floor(v(state,vss)+0.5)-2*floor((v(state,vss)+0.5)/2))
bq1 qd1 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/2)-2*floor((v(state,vss)+0.5)/4))
bq2 qd2 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/4)-2*floor((v(state,vss)+0.5)/8))
bq3 qd3 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/8)-2*floor((v(state,vss)+0.5)/16))
bq4 qd4 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/16)-2*floor((v(state,vss)+0.5)/32))
bq5 qd5 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/32)-2*floor((v(state,vss)+0.5)/64))
bq6 qd6 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/64)-2*floor((v(state,vss)+0.5)/128))
bq7 qd7 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/128)-2*floor((v(state,vss)+0.5)/256))
bq8 qd8 vss v=v(vdd,vss)*(floor((v(state,vss)+0.5)/256)-2*floor((v(state,vss)+0.5)/512))
rq0 qd0 q0 1k
cq0 q0 vss {rise/2.2/1k}
rq1 qd1 q1 1k
cq1 q1 vss {rise/2.2/1k}
rq2 qd2 q2 1k
cq2 q2 vss {rise/2.2/1k}
rq3 qd3 q3 1k
cq3 q3 vss {rise/2.2/1k}
rq4 qd4 q4 1k
cq4 q4 vss {rise/2.2/1k}
rq5 qd5 q5 1k
cq5 q5 vss {rise/2.2/1k}
rq6 qd6 q6 1k
cq6 q6 vss {rise/2.2/1k}
rq7 qd7 q7 1k
cq7 q7 vss {rise/2.2/1k}
rq8 qd8 q8 1k
cq8 q8 vss {rise/2.2/1k}
.ends crebs_pcnt_model

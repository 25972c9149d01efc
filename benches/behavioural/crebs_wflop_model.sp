* CREBS window flop stand-in
.subckt crebs_wflop_model vdd vss tc win clr early rise=20p
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func mgate(x) {0.5*(1-tanh(100*(x/v(vdd,vss)-0.35)))}
.func sgate(x) {0.5*(1+tanh(100*(x/v(vdd,vss)-0.65)))}

* sample win on tc, clear on clr
bmaster vss master i=1m*((1-lvl(v(clr,vss)))*mgate(v(tc,vss))*(lvl(v(win,vss))-v(master,vss))-lvl(v(clr,vss))*v(master,vss))
cmaster master vss 4f
rmaster master vss 1e12
bslave vss state i=1m*((1-lvl(v(clr,vss)))*sgate(v(tc,vss))*(v(master,vss)-v(state,vss))-lvl(v(clr,vss))*v(state,vss))
cslave state vss 4f
rslave state vss 1e12

* drive early
bout drive vss v=v(vdd,vss)*0.5*(1+tanh(20*(v(state,vss)-0.5)))
rout drive early 1k
cout early vss {rise/2.2/1k}
.ends crebs_wflop_model

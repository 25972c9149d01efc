* CREBS prescaler stand-in
.subckt crebs_presc_model vdd vss ck mc rst pck rise=20p
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func mgate(x) {0.5*(1-tanh(100*(x/v(vdd,vss)-0.35)))}
.func sgate(x) {0.5*(1+tanh(100*(x/v(vdd,vss)-0.65)))}

* step through states 0 to 3, or 0 to 4 with mc high
bnext next vss v=(v(state,vss) > 3.5 ? 0 : (v(state,vss) > 2.5 ? (lvl(v(mc,vss)) > 0.5 ? 4 : 0) : floor(v(state,vss)+0.5)+1))

* track in the master while ck is low, the slave while ck is high
* The gate thresholds do not overlap, so a state never runs through twice in one edge.
bmaster vss master i=1m*((1-lvl(v(rst,vss)))*mgate(v(ck,vss))*(v(next,vss)-v(master,vss))-lvl(v(rst,vss))*v(master,vss))
cmaster master vss 4f
rmaster master vss 1e12
bslave vss state i=1m*((1-lvl(v(rst,vss)))*sgate(v(ck,vss))*(v(master,vss)-v(state,vss))-lvl(v(rst,vss))*v(state,vss))
cslave state vss 4f
rslave state vss 1e12

* drive pck high in states 0 and 1
bout drive vss v=v(vdd,vss)*0.5*(1+tanh(20*(1.5-v(state,vss))))
rout drive pck 1k
cout pck vss {rise/2.2/1k}
.ends crebs_presc_model

* CREBS charge pump stand-in
.subckt crebs_cp_model vdd vss ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune unit=1.25u headroom=50m
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func bit(x) {(x/v(vdd,vss) > 0.5 ? 1 : 0)}

* steer code times unit, falling off near either rail
bcode code vss v=bit(v(c0,vss))+2*bit(v(c1,vss))+4*bit(v(c2,vss))+8*bit(v(c3,vss))+16*bit(v(c4,vss))+32*bit(v(c5,vss))
bpump vtune vss i=unit*v(code,vss)*lvl(v(en,vss))*(lvl(v(dn,vss))*(1-exp(-max(v(vtune,vss),0)/headroom))
+ -lvl(v(up,vss))*(1-exp(-max(v(vdd,vtune),0)/headroom)))

* terminate the reference
rbias vdd ib_pump 10k
.ends crebs_cp_model

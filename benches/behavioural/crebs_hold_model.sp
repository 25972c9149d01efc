* CREBS hold divider stand-in
.subckt crebs_hold_model vdd vss hold t0 t1 t2 vtune vc1 rout=200
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
.func bit(x) {(x/v(vdd,vss) > 0.5 ? 1 : 0)}

* select a tap from 0.26/0.70 to 0.44/0.70 of vdd
btap tap vss v=v(vdd,vss)*(0.26+0.18/7*(bit(v(t0,vss))+2*bit(v(t1,vss))+4*bit(v(t2,vss))))/0.70

* drive both filter nodes while hold is high
bvtune vss vtune i=lvl(v(hold,vss))*(v(tap,vss)-v(vtune,vss))/rout
bvc1 vss vc1 i=lvl(v(hold,vss))*(v(tap,vss)-v(vc1,vss))/rout
.ends crebs_hold_model

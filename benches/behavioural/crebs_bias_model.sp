* CREBS bias stand-in
.subckt crebs_bias_model vdd vss en run ib_pump ib_ring ipump=10u iring=50u
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}

* sink both currents in proportion to vdd
bpump ib_pump vss i=ipump*v(vdd,vss)/0.7*lvl(v(en,vss))*(1-exp(-max(v(ib_pump,vss),0)/50m))
bring ib_ring vss i=iring*v(vdd,vss)/0.7*lvl(v(en,vss))*(1-exp(-max(v(ib_ring,vss),0)/50m))
.ends crebs_bias_model

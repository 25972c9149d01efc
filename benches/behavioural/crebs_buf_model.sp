* CREBS output buffer stand-in
.subckt crebs_buf_model vdd vss ck out
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}
bdrive drive vss v=v(vdd,vss)*lvl(v(ck,vss))
rout drive out 100
.ends crebs_buf_model

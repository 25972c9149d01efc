* CREBS synthesizer top level
.subckt crebs_top vdd vss ref en bias_run pump_en b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 hold t0 t1 t2
+ rst cnt_en div ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 win clr pfd_clr
+ out fdiv lk early q0 q1 q2 q3 q4 q5 q6 q7 q8 vtune

* bias the pump and ring
xbias vdd vss en bias_run ib_pump ib_ring crebs_bias

* run the ring and buffer
xvco vdd vss vtune ib_ring b0 b1 b2 b3 ck crebs_vco
xbuf vdd vss ck out crebs_buf

* divide by N = 4M + S and flag the window
xpresc vdd vss ck mc rst pck crebs_presc
xpcnt vdd vss pck rst cnt_en div ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 mc fdiv
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 crebs_pcnt
xwflop vdd vss fdiv win clr early crebs_wflop

* compare, pump, hold and filter
xpfd vdd vss ref fdiv pfd_clr up upb dn dnb lk crebs_pfd
xcp vdd vss ib_pump pump_en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune crebs_cp
xhold vdd vss hold t0 t1 t2 vtune vc1 crebs_hold
xlf vtune vc1 vss crebs_lf

* load every internal net
cw_ib_pump ib_pump vss {cwire}
cw_ib_ring ib_ring vss {cwire}
cw_ck ck vss {cwire}
cw_mc mc vss {cwire}
cw_pck pck vss {cwire}
cw_fdiv fdiv vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vc1 vc1 vss {cwire}
.ends crebs_top

* CREBS output buffer
.subckt crebs_buf vdd vss ck out

* taper by about three into 50 fF
Np1 a1 ck vdd vdd pmos_lvt nfin=3 l=21n $ small load on ck
Nn1 a1 ck vss vss nmos_lvt nfin=1 l=21n $ small load on ck
Np2 a2 a1 vdd vdd pmos_lvt nfin=8 l=21n $ fan-out of three
Nn2 a2 a1 vss vss nmos_lvt nfin=3 l=21n $ fan-out of three
Np3 a3 a2 vdd vdd pmos_lvt nfin=24 l=21n $ fan-out of three
Nn3 a3 a2 vss vss nmos_lvt nfin=6 l=21n $ fan-out of three
Np4 out a3 vdd vdd pmos_lvt nfin=64 l=21n $ 10 ps edges into 50 fF
Nn4 out a3 vss vss nmos_lvt nfin=24 l=21n $ 10 ps edges into 50 fF

* add wire loads
cw1 a1 vss {cwire}
cw2 a2 vss {cwire}
cw3 a3 vss {cwire}
.ends crebs_buf

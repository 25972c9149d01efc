* CREBS phase-frequency detector

* The NAND gates, the output drivers, the timer's start flop and its delay chain are slvt. With lvt
* devices throughout, the operating point at ss and -40 C finds no DC level for the off stacks
* and dynamic nodes. The reset path stays lvt to hold the reset width, and slvt in every gate
* stopped the reference spur's transient at ff when clr is released.

.subckt crebs_pfd_inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=1 l=21n $ minimum gate
Nn y a vss vss nmos_lvt nfin=1 l=21n $ minimum gate
.ends crebs_pfd_inv

.subckt crebs_pfd_drv vdd vss a y
Np y a vdd vdd pmos_slvt nfin=3 l=21n $ drives an 8-fin steering switch, or the driver after it
Nn y a vss vss nmos_slvt nfin=2 l=21n $ drives an 8-fin steering switch, or the driver after it
.ends crebs_pfd_drv

.subckt crebs_pfd_nand vdd vss a b y
Npa y a vdd vdd pmos_slvt nfin=1 l=21n $ minimum gate
Npb y b vdd vdd pmos_slvt nfin=1 l=21n $ minimum gate
Nna y a mid vss nmos_slvt nfin=2 l=21n $ two in series
Nnb mid b vss vss nmos_slvt nfin=2 l=21n $ two in series
cw_mid mid vss {cwire}
.ends crebs_pfd_nand

.subckt crebs_pfd_nor vdd vss a b y
Npa mid a vdd vdd pmos_lvt nfin=2 l=21n $ two in series
Npb y b mid vdd pmos_lvt nfin=2 l=21n $ two in series
Nna y a vss vss nmos_lvt nfin=1 l=21n $ minimum gate
Nnb y b vss vss nmos_lvt nfin=1 l=21n $ minimum gate
cw_mid mid vss {cwire}
.ends crebs_pfd_nor

.subckt crebs_pfd_tg vdd vss a y n p
Nn a n y vss nmos_lvt nfin=1 l=21n $ minimum pass pair
Np a p y vdd pmos_lvt nfin=1 l=21n $ minimum pass pair
.ends crebs_pfd_tg

.subckt crebs_pfd_dff vdd vss d ck rst q
* clock and reset phases
xck vdd vss ck ckb crebs_pfd_inv
xckd vdd vss ckb ckd crebs_pfd_inv
xrst vdd vss rst rstb crebs_pfd_inv

* master, cleared to 0 by rst
xt1 vdd vss d m ckb ckd crebs_pfd_tg
xm vdd vss m rstb mb crebs_pfd_nand
xmf vdd vss mb mf crebs_pfd_inv
xt2 vdd vss mf m ckd ckb crebs_pfd_tg

* slave, q forced low by rst
xt3 vdd vss mb s ckd ckb crebs_pfd_tg
xs vdd vss s rst q crebs_pfd_nor
xsf vdd vss q sf crebs_pfd_inv
xt4 vdd vss sf s ckb ckd crebs_pfd_tg

cw_ckb ckb vss {cwire}
cw_ckd ckd vss {cwire}
cw_rstb rstb vss {cwire}
cw_m m vss {cwire}
cw_mb mb vss {cwire}
cw_mf mf vss {cwire}
cw_s s vss {cwire}
cw_sf sf vss {cwire}
.ends crebs_pfd_dff

.subckt crebs_pfd_lag vdd vss a y
Np y a vdd vdd pmos_slvt nfin=1 l=84n $ long channel, about 13 ps a stage at tt
Nn y a vss vss nmos_slvt nfin=1 l=84n $ long channel, about 13 ps a stage at tt
.ends crebs_pfd_lag

.subckt crebs_pfd_lagtrim vdd vss a y
Np y a vdd vdd pmos_slvt nfin=1 l=42n $ half a stage, trims the threshold at tt
Nn y a vss vss nmos_slvt nfin=1 l=42n $ half a stage, trims the threshold at tt
.ends crebs_pfd_lagtrim

.subckt crebs_pfd vdd vss ref fb clr up upb dn dnb lk

* reference flop, yu low while up
* Each flop's nodes float while its input holds a level, yu high while ref is low and xu low while
* ref is high after the reset. fdiv stays high for 2.7 to 3.2 ns and for up to 4 ns at N = 20 and
* 5 GHz, so yu and yd carry weak keepers, as ys does. Without them a single 3 sigma device at ff and
* 125 C let a 4.5 ns float start a false up pulse.
Nua ua rst vdd vdd pmos_lvt nfin=1 l=21n $ minimum, precharge path
Nub xu ref ua vdd pmos_lvt nfin=1 l=21n $ minimum, one phase dynamic
Nuc xu rst vss vss nmos_lvt nfin=1 l=21n $ minimum, one phase dynamic
Nud yu xu vdd vdd pmos_lvt nfin=1 l=21n $ minimum, one phase dynamic
Nue yu ref uc vss nmos_lvt nfin=2 l=21n $ two in series
Nuf uc xu vss vss nmos_lvt nfin=2 l=21n $ two in series
Nukeep yu ub1 vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper, the stack overdrives it

* divider flop, yd low while dn
Nda da rst vdd vdd pmos_lvt nfin=1 l=21n $ twin of the reference flop
Ndb xd fb da vdd pmos_lvt nfin=1 l=21n $ minimum, one phase dynamic
Ndc xd rst vss vss nmos_lvt nfin=1 l=21n $ minimum, one phase dynamic
Ndd yd xd vdd vdd pmos_lvt nfin=1 l=21n $ minimum, one phase dynamic
Nde yd fb dc vss nmos_lvt nfin=2 l=21n $ two in series
Ndf dc xd vss vss nmos_lvt nfin=2 l=21n $ two in series
Ndkeep yd db1 vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper, the stack overdrives it

* reset after both are up
* The delay keeps both pump outputs on for 47 to 85 ps (pump_flag.sp, ff to ss), so that
* the steering switches turn fully on and small errors still move charge.
xboth vdd vss yu yd both crebs_pfd_nor
xrd1 vdd vss both rd1 crebs_pfd_inv
xrd2 vdd vss rd1 rd2 crebs_pfd_inv
xrcl vdd vss rd2 clr rstb crebs_pfd_nor
xrst vdd vss rstb rst crebs_pfd_inv

* outputs with matched delay
* The up switch follows upb and the down switch follows dn, so the inverted path must keep pace with
* the transmission gate. With a minimum first inverter it lagged by 8 ps at the pulse's start and 4 ps
* at its end at ss, which cost the down pulse more charge than the up pulse at every comparison.
xtu vdd vss yu yut vdd vss crebs_pfd_tg
xupd vdd vss yut up crebs_pfd_drv
xub1 vdd vss yu ub1 crebs_pfd_drv
xubd vdd vss ub1 upb crebs_pfd_drv
xtd vdd vss yd ydt vdd vss crebs_pfd_tg
xdnd vdd vss ydt dn crebs_pfd_drv
xdb1 vdd vss yd db1 crebs_pfd_drv
xdbd vdd vss db1 dnb crebs_pfd_drv

* flag a comparison that outlasts the timer
* The flop samples whether exactly one output is still on when the timer below ticks
* after the first one rose. The both-on term is taken after the reset delay, so err has
* no glitch when the outputs fall together.
xact vdd vss yu yd act crebs_pfd_nand
xactb vdd vss act actb crebs_pfd_inv
xerr vdd vss actb rd2 err crebs_pfd_nor

* start the timer on the first edge
* A comparison can end after 60 ps, too soon for the timer, so its start is held in a
* flop of its own until the timer has run and clears it. The start flop leaves ys floating high
* for the rest of the period once the timer has cleared it, and at ss and 125 C its leakage
* pulled it through the inverter's threshold within 3 ns, so ys is kept.
Nsa sa tclr vdd vdd pmos_slvt nfin=1 l=21n $ twin of the reference flop
Nsb xs act sa vdd pmos_slvt nfin=1 l=21n $ minimum, one phase dynamic
Nsc xs tclr vss vss nmos_slvt nfin=1 l=21n $ minimum, one phase dynamic
Nsd ys xs vdd vdd pmos_slvt nfin=1 l=21n $ minimum, one phase dynamic
Nse ys act sc vss nmos_slvt nfin=2 l=21n $ two in series
Nsf sc xs vss vss nmos_slvt nfin=2 l=21n $ two in series
Nskeep ys run vdd vdd pmos_lvt nfin=1 l=42n $ weak keeper, the start stack overdrives it
xs1 vdd vss ys run crebs_pfd_inv
xs2 vdd vss run runb crebs_pfd_inv

* time the comparison with gate delays
* The threshold is this chain's delay less that of the reset path, so it follows the transistors
* alone and no passive enters it. Of the kit's devices slvt moves least with process, supply and
* temperature, and the half stage sets tt so that ss and ff keep equal margins to 100 and 200 ps.
xlag1 vdd vss runb lag1 crebs_pfd_lag
xlag2 vdd vss lag1 lag2 crebs_pfd_lag
xlag3 vdd vss lag2 lag3 crebs_pfd_lag
xlag4 vdd vss lag3 lag4 crebs_pfd_lag
xlag5 vdd vss lag4 lag5 crebs_pfd_lag
xlag6 vdd vss lag5 lag6 crebs_pfd_lag
xlag7 vdd vss lag6 lag7 crebs_pfd_lag
xlag8 vdd vss lag7 lag8 crebs_pfd_lag
xlag9 vdd vss lag8 lag9 crebs_pfd_lag
xlag10 vdd vss lag9 lag10 crebs_pfd_lagtrim
xt1 vdd vss lag10 tick crebs_pfd_inv

* clear the start flop after the tick, or while clr is held
xtc1 vdd vss tick clr tclrb crebs_pfd_nor
xtc2 vdd vss tclrb tclr crebs_pfd_inv
xdet vdd vss err tick clr long crebs_pfd_dff

* move the flag out on the falling reference edge
* Every comparison has taken its decision by the falling edge for errors from -1.8 ns
* to +3.7 ns, and the flag then changes half a period away from the edge that samples it.
xrefb vdd vss ref refb crebs_pfd_inv
xlk vdd vss long refb clr lk crebs_pfd_dff

* wire loads
cw_ua ua vss {cwire}
cw_xu xu vss {cwire}
cw_yu yu vss {cwire}
cw_uc uc vss {cwire}
cw_da da vss {cwire}
cw_xd xd vss {cwire}
cw_yd yd vss {cwire}
cw_dc dc vss {cwire}
cw_both both vss {cwire}
cw_rd1 rd1 vss {cwire}
cw_rd2 rd2 vss {cwire}
cw_rstb rstb vss {cwire}
cw_rst rst vss {cwire}
cw_yut yut vss {cwire}
cw_ub1 ub1 vss {cwire}
cw_ydt ydt vss {cwire}
cw_db1 db1 vss {cwire}
cw_act act vss {cwire}
cw_actb actb vss {cwire}
cw_err err vss {cwire}
cw_sa sa vss {cwire}
cw_xs xs vss {cwire}
cw_ys ys vss {cwire}
cw_sc sc vss {cwire}
cw_run run vss {cwire}
cw_runb runb vss {cwire}
cw_lag1 lag1 vss {cwire}
cw_lag2 lag2 vss {cwire}
cw_lag3 lag3 vss {cwire}
cw_lag4 lag4 vss {cwire}
cw_lag5 lag5 vss {cwire}
cw_lag6 lag6 vss {cwire}
cw_lag7 lag7 vss {cwire}
cw_lag8 lag8 vss {cwire}
cw_lag9 lag9 vss {cwire}
cw_lag10 lag10 vss {cwire}
cw_tick tick vss {cwire}
cw_tclrb tclrb vss {cwire}
cw_tclr tclr vss {cwire}
cw_long long vss {cwire}
cw_refb refb vss {cwire}
.ends crebs_pfd

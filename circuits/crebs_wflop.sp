* CREBS window flop

* Both latches are static, so early holds for as long as tc stays still.
.subckt crebs_wflop vdd vss tc win clr early

* buffer the clock phases
Ntbp tcb tc vdd vdd pmos_lvt nfin=1 l=21n      $ one gate load on tc
Ntbn tcb tc vss vss nmos_lvt nfin=1 l=21n      $ one gate load on tc
Ntdp tcd tcb vdd vdd pmos_lvt nfin=1 l=21n     $ clocks two latches
Ntdn tcd tcb vss vss nmos_lvt nfin=1 l=21n     $ clocks two latches
Ncbp clrb clr vdd vdd pmos_lvt nfin=1 l=21n    $ static input, minimum size
Ncbn clrb clr vss vss nmos_lvt nfin=1 l=21n    $ static input, minimum size

* sample win while tc is low
Nmtn win tcb m vss nmos_lvt nfin=1 l=21n       $ transmission gate, minimum size
Nmtp win tcd m vdd pmos_lvt nfin=1 l=21n       $ transmission gate, minimum size
Nmnp1 mb m vdd vdd pmos_lvt nfin=1 l=21n       $ minimum size
Nmnp2 mb clrb vdd vdd pmos_lvt nfin=1 l=21n    $ clear forces mb high
Nmnn1 mb m mn vss nmos_lvt nfin=1 l=21n        $ minimum size
Nmnn2 mn clrb vss vss nmos_lvt nfin=1 l=21n    $ minimum size
Nmf1 mf1 mb vdd vdd pmos_lvt nfin=1 l=21n      $ feedback, minimum size
Nmf2 m tcb mf1 vdd pmos_lvt nfin=1 l=21n       $ feedback, minimum size
Nmf3 m tcd mf2 vss nmos_lvt nfin=1 l=21n       $ feedback, minimum size
Nmf4 mf2 mb vss vss nmos_lvt nfin=1 l=21n      $ feedback, minimum size

* pass it to early while tc is high
Nstn mb tcd s vss nmos_lvt nfin=1 l=21n        $ transmission gate, minimum size
Nstp mb tcb s vdd pmos_lvt nfin=1 l=21n        $ transmission gate, minimum size
Nsop1 so1 s vdd vdd pmos_lvt nfin=1 l=21n      $ drives the logic input
Nsop2 early clr so1 vdd pmos_lvt nfin=1 l=21n  $ drives the logic input
Nson1 early s vss vss nmos_lvt nfin=1 l=21n    $ minimum size
Nson2 early clr vss vss nmos_lvt nfin=1 l=21n  $ clear forces early low
Nsf1 sf1 early vdd vdd pmos_lvt nfin=1 l=21n   $ feedback, minimum size
Nsf2 s tcd sf1 vdd pmos_lvt nfin=1 l=21n       $ feedback, minimum size
Nsf3 s tcb sf2 vss nmos_lvt nfin=1 l=21n       $ feedback, minimum size
Nsf4 sf2 early vss vss nmos_lvt nfin=1 l=21n   $ feedback, minimum size

* load every internal net
ctcb tcb vss {cwire}
ctcd tcd vss {cwire}
cclrb clrb vss {cwire}
cm m vss {cwire}
cmb mb vss {cwire}
cmn mn vss {cwire}
cmf1 mf1 vss {cwire}
cmf2 mf2 vss {cwire}
cs s vss {cwire}
cso1 so1 vss {cwire}
csf1 sf1 vss {cwire}
csf2 sf2 vss {cwire}
.ends crebs_wflop

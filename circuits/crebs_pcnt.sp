* CREBS programmable counter

* evaluate, drive and keep the TSPC output
* The keeper holds qb while the clock is gated low, and rst writes qb from ld through the same node.
.subckt crebs_pcnt_tail vdd vss ck n1 rst rstb ld q qb
Nprech n2 ck vdd vdd pmos_lvt nfin=1 l=21n     $ precharge only
Neval n2 n1 e2 vss nmos_lvt nfin=1 l=21n       $ evaluate stack, pck is a quarter of the ring
Nevck e2 ck vss vss nmos_lvt nfin=1 l=21n      $ evaluate stack, pck is a quarter of the ring
Noutp qb n2 vdd vdd pmos_lvt nfin=1 l=21n      $ must overcome the keeper
Noutck qb ck e3 vss nmos_lvt nfin=2 l=21n      $ two-high stack against the keeper
Noutn e3 n2 vss vss nmos_lvt nfin=2 l=21n      $ two-high stack against the keeper
Nbufp q qb vdd vdd pmos_lvt nfin=1 l=21n       $ drives the carry chain and the q port
Nbufn q qb vss vss nmos_lvt nfin=1 l=21n       $ drives the carry chain and the q port
Nkeepp qb q vdd vdd pmos_rvt nfin=1 l=42n      $ weak keeper, long and slow to lose every fight
Nkeepn qb q vss vss nmos_rvt nfin=1 l=42n      $ weak keeper, long and slow to lose every fight
Nldp1 l1 rstb vdd vdd pmos_lvt nfin=1 l=21n    $ load stack beats the rvt keeper
Nldp2 qb ld l1 vdd pmos_lvt nfin=1 l=21n       $ load stack beats the rvt keeper
Nldn1 qb ld l2 vss nmos_lvt nfin=1 l=21n       $ load stack beats the rvt keeper
Nldn2 l2 rst vss vss nmos_lvt nfin=1 l=21n     $ load stack beats the rvt keeper
cn2 n2 vss {cwire}
ce2 e2 vss {cwire}
ce3 e3 vss {cwire}
cl1 l1 vss {cwire}
cl2 l2 vss {cwire}
.ends crebs_pcnt_tail

* toggle when t is high
.subckt crebs_pcnt_bit vdd vss ck t tb rst rstb ld q qb
Nsp1 x1 q vdd vdd pmos_lvt nfin=1 l=21n        $ XNOR pull-up, settles in the pck low phase
Nsp2 s1 t x1 vdd pmos_lvt nfin=1 l=21n         $ XNOR pull-up
Nsp3 x2 qb vdd vdd pmos_lvt nfin=1 l=21n       $ XNOR pull-up
Nsp4 s1 tb x2 vdd pmos_lvt nfin=1 l=21n        $ XNOR pull-up
Nsck n1 ck s1 vdd pmos_lvt nfin=1 l=21n        $ clock device next to n1 against charge pumping
Nsn1 n1 q y1 vss nmos_lvt nfin=1 l=21n         $ XNOR pull-down
Nsn2 y1 tb vss vss nmos_lvt nfin=1 l=21n       $ XNOR pull-down
Nsn3 n1 qb y2 vss nmos_lvt nfin=1 l=21n        $ XNOR pull-down
Nsn4 y2 t vss vss nmos_lvt nfin=1 l=21n        $ XNOR pull-down
xtail vdd vss ck n1 rst rstb ld q qb crebs_pcnt_tail
cx1 x1 vss {cwire}
cx2 x2 vss {cwire}
cs1 s1 vss {cwire}
cy1 y1 vss {cwire}
cy2 y2 vss {cwire}
cn1 n1 vss {cwire}
.ends crebs_pcnt_bit

* toggle on every clock
.subckt crebs_pcnt_bit0 vdd vss ck rst rstb ld q qb
Nsp1 s1 qb vdd vdd pmos_lvt nfin=1 l=21n       $ minimum size, pck is a quarter of the ring
Nsck n1 ck s1 vdd pmos_lvt nfin=1 l=21n        $ clock device next to n1 against charge pumping
Nsn1 n1 qb vss vss nmos_lvt nfin=1 l=21n       $ minimum size
xtail vdd vss ck n1 rst rstb ld q qb crebs_pcnt_tail
cs1 s1 vss {cwire}
cn1 n1 vss {cwire}
.ends crebs_pcnt_bit0

.subckt crebs_pcnt vdd vss pck rst en div ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 s0 s1 mc tc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8

* invert the controls
Nirp rstb rst vdd vdd pmos_lvt nfin=1 l=21n    $ drives nine load stacks
Nirn rstb rst vss vss nmos_lvt nfin=1 l=21n    $ drives nine load stacks
Nidp divb div vdd vdd pmos_lvt nfin=1 l=21n    $ static input, minimum size
Nidn divb div vss vss nmos_lvt nfin=1 l=21n    $ static input, minimum size
Niep enb en vdd vdd pmos_lvt nfin=1 l=21n      $ static input, minimum size
Nien enb en vss vss nmos_lvt nfin=1 l=21n      $ static input, minimum size
Nis0p s0b s0 vdd vdd pmos_lvt nfin=1 l=21n     $ static input, minimum size
Nis0n s0b s0 vss vss nmos_lvt nfin=1 l=21n     $ static input, minimum size
Nis1p s1b s1 vdd vdd pmos_lvt nfin=1 l=21n     $ static input, minimum size
Nis1n s1b s1 vss vss nmos_lvt nfin=1 l=21n     $ static input, minimum size
Nipp pckb pck vdd vdd pmos_lvt nfin=2 l=21n    $ clocks three latches
Nipn pckb pck vss vss nmos_lvt nfin=1 l=21n    $ clocks three latches

* stop in reset and at the search terminal count
Nstp1 st1 zerob vdd vdd pmos_lvt nfin=1 l=21n  $ minimum size
Nstp2 stop div st1 vdd pmos_lvt nfin=1 l=21n   $ minimum size
Nstn1 stop zerob vss vss nmos_lvt nfin=1 l=21n $ minimum size
Nstn2 stop div vss vss nmos_lvt nfin=1 l=21n   $ minimum size
Nenp1 en1 enb vdd vdd pmos_lvt nfin=1 l=21n    $ three-high NOR, a full pck low phase to settle
Nenp2 en2 rst en1 vdd pmos_lvt nfin=1 l=21n    $ three-high NOR
Nenp3 enin stop en2 vdd pmos_lvt nfin=1 l=21n  $ three-high NOR
Nenn1 enin enb vss vss nmos_lvt nfin=1 l=21n   $ minimum size
Nenn2 enin rst vss vss nmos_lvt nfin=1 l=21n   $ minimum size
Nenn3 enin stop vss vss nmos_lvt nfin=1 l=21n  $ minimum size

* latch the enable while pck is low
Nelt1 enin pckb el vss nmos_lvt nfin=1 l=21n   $ transmission gate, minimum size
Nelt2 enin pck el vdd pmos_lvt nfin=1 l=21n    $ transmission gate, minimum size
Nelip elb el vdd vdd pmos_lvt nfin=1 l=21n     $ minimum size
Nelin elb el vss vss nmos_lvt nfin=1 l=21n     $ minimum size
Nelf1 ef1 elb vdd vdd pmos_lvt nfin=1 l=21n    $ feedback, minimum size
Nelf2 el pckb ef1 vdd pmos_lvt nfin=1 l=21n    $ feedback, minimum size
Nelf3 el pck ef2 vss nmos_lvt nfin=1 l=21n     $ feedback, minimum size
Nelf4 ef2 elb vss vss nmos_lvt nfin=1 l=21n    $ feedback, minimum size

* gate the clock
Ngcp1 gckb pck vdd vdd pmos_lvt nfin=2 l=21n   $ drives the clock buffer
Ngcp2 gckb el vdd vdd pmos_lvt nfin=2 l=21n    $ drives the clock buffer
Ngcn1 gckb pck gc1 vss nmos_lvt nfin=2 l=21n   $ two-high stack
Ngcn2 gc1 el vss vss nmos_lvt nfin=2 l=21n     $ two-high stack
Ngbp gck gckb vdd vdd pmos_lvt nfin=4 l=21n    $ clocks nine bits
Ngbn gck gckb vss vss nmos_lvt nfin=3 l=21n    $ clocks nine bits

* count down and chain the borrow
xb0 vdd vss gck rst rstb ld0 q0 qb0 crebs_pcnt_bit0
xb1 vdd vss gck qb0 q0 rst rstb ld1 q1 qb1 crebs_pcnt_bit
Nz2p1 z2b qb0 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz2p2 z2b qb1 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz2n1 z2b qb0 z2m vss nmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz2n2 z2m qb1 vss vss nmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nt2p t2 z2b vdd vdd pmos_lvt nfin=1 l=21n      $ minimum size
Nt2n t2 z2b vss vss nmos_lvt nfin=1 l=21n      $ minimum size
xb2 vdd vss gck t2 z2b rst rstb ld2 q2 qb2 crebs_pcnt_bit
Nz3p1 z3m z2b vdd vdd pmos_lvt nfin=1 l=21n    $ zero detect of the low bits
Nz3p2 z3 q2 z3m vdd pmos_lvt nfin=1 l=21n      $ zero detect of the low bits
Nz3n1 z3 z2b vss vss nmos_lvt nfin=1 l=21n     $ zero detect of the low bits
Nz3n2 z3 q2 vss vss nmos_lvt nfin=1 l=21n      $ zero detect of the low bits

* freeze the high bits in divide mode
* The high bits stay at zero in divide mode, and cutting their borrow here keeps a late chain from toggling them after a reload.
Nt3p1 t3m1 z2b vdd vdd pmos_lvt nfin=1 l=21n   $ three-high NOR, minimum size
Nt3p2 t3m2 q2 t3m1 vdd pmos_lvt nfin=1 l=21n   $ three-high NOR, minimum size
Nt3p3 t3 div t3m2 vdd pmos_lvt nfin=1 l=21n    $ three-high NOR, minimum size
Nt3n1 t3 z2b vss vss nmos_lvt nfin=1 l=21n     $ minimum size
Nt3n2 t3 q2 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nt3n3 t3 div vss vss nmos_lvt nfin=1 l=21n     $ minimum size
Ntb3p tb3 t3 vdd vdd pmos_lvt nfin=1 l=21n     $ minimum size
Ntb3n tb3 t3 vss vss nmos_lvt nfin=1 l=21n     $ minimum size
xb3 vdd vss gck t3 tb3 rst rstb ld3 q3 qb3 crebs_pcnt_bit
Nz4p1 tb4 t3 vdd vdd pmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz4p2 tb4 qb3 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz4n1 tb4 t3 z4m vss nmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz4n2 z4m qb3 vss vss nmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nt4p t4 tb4 vdd vdd pmos_lvt nfin=1 l=21n      $ minimum size
Nt4n t4 tb4 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
xb4 vdd vss gck t4 tb4 rst rstb ld4 q4 qb4 crebs_pcnt_bit
Nz5p1 z5m tb4 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz5p2 t5 q4 z5m vdd pmos_lvt nfin=1 l=21n      $ borrow chain, minimum size
Nz5n1 t5 tb4 vss vss nmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz5n2 t5 q4 vss vss nmos_lvt nfin=1 l=21n      $ borrow chain, minimum size
Ntb5p tb5 t5 vdd vdd pmos_lvt nfin=1 l=21n     $ minimum size
Ntb5n tb5 t5 vss vss nmos_lvt nfin=1 l=21n     $ minimum size
xb5 vdd vss gck t5 tb5 rst rstb ld5 q5 qb5 crebs_pcnt_bit
Nz6p1 tb6 t5 vdd vdd pmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz6p2 tb6 qb5 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz6n1 tb6 t5 z6m vss nmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz6n2 z6m qb5 vss vss nmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nt6p t6 tb6 vdd vdd pmos_lvt nfin=1 l=21n      $ minimum size
Nt6n t6 tb6 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
xb6 vdd vss gck t6 tb6 rst rstb ld6 q6 qb6 crebs_pcnt_bit
Nz7p1 z7m tb6 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz7p2 t7 q6 z7m vdd pmos_lvt nfin=1 l=21n      $ borrow chain, minimum size
Nz7n1 t7 tb6 vss vss nmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz7n2 t7 q6 vss vss nmos_lvt nfin=1 l=21n      $ borrow chain, minimum size
Ntb7p tb7 t7 vdd vdd pmos_lvt nfin=1 l=21n     $ minimum size
Ntb7n tb7 t7 vss vss nmos_lvt nfin=1 l=21n     $ minimum size
xb7 vdd vss gck t7 tb7 rst rstb ld7 q7 qb7 crebs_pcnt_bit
Nz8p1 tb8 t7 vdd vdd pmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz8p2 tb8 qb7 vdd vdd pmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nz8n1 tb8 t7 z8m vss nmos_lvt nfin=1 l=21n     $ borrow chain, minimum size
Nz8n2 z8m qb7 vss vss nmos_lvt nfin=1 l=21n    $ borrow chain, minimum size
Nt8p t8 tb8 vdd vdd pmos_lvt nfin=1 l=21n      $ minimum size
Nt8n t8 tb8 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
xb8 vdd vss gck t8 tb8 rst rstb ld8 q8 qb8 crebs_pcnt_bit

* reload M into the low bits
Nrl0a qb0 ldr rl0 vss nmos_lvt nfin=1 l=21n    $ reload stack beats the rvt keeper
Nrl0b rl0 ld0 vss vss nmos_lvt nfin=1 l=21n    $ reload stack beats the rvt keeper
Nrl1a qb1 ldr rl1 vss nmos_lvt nfin=1 l=21n    $ reload stack beats the rvt keeper
Nrl1b rl1 ld1 vss vss nmos_lvt nfin=1 l=21n    $ reload stack beats the rvt keeper
Nrl2a qb2 ldr rl2 vss nmos_lvt nfin=1 l=21n    $ reload stack beats the rvt keeper
Nrl2b rl2 ld2 vss vss nmos_lvt nfin=1 l=21n    $ reload stack beats the rvt keeper

* detect zero in the high bits
Nu1p1 u1m1 q3 vdd vdd pmos_lvt nfin=1 l=21n    $ settles a whole count ahead of the terminal state
Nu1p2 u1m2 q4 u1m1 vdd pmos_lvt nfin=1 l=21n   $ settles a whole count ahead of the terminal state
Nu1p3 u1 q5 u1m2 vdd pmos_lvt nfin=1 l=21n     $ settles a whole count ahead of the terminal state
Nu1n1 u1 q3 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nu1n2 u1 q4 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nu1n3 u1 q5 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nu2p1 u2m1 q6 vdd vdd pmos_lvt nfin=1 l=21n    $ settles a whole count ahead of the terminal state
Nu2p2 u2m2 q7 u2m1 vdd pmos_lvt nfin=1 l=21n   $ settles a whole count ahead of the terminal state
Nu2p3 u2 q8 u2m2 vdd pmos_lvt nfin=1 l=21n     $ settles a whole count ahead of the terminal state
Nu2n1 u2 q6 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nu2n2 u2 q7 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nu2n3 u2 q8 vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nzrp1 zerob z3 vdd vdd pmos_lvt nfin=1 l=21n   $ minimum size
Nzrp2 zerob u1 vdd vdd pmos_lvt nfin=1 l=21n   $ minimum size
Nzrp3 zerob u2 vdd vdd pmos_lvt nfin=1 l=21n   $ minimum size
Nzrn1 zerob z3 zr1 vss nmos_lvt nfin=2 l=21n   $ three-high stack on the terminal path
Nzrn2 zr1 u1 zr2 vss nmos_lvt nfin=2 l=21n     $ three-high stack on the terminal path
Nzrn3 zr2 u2 vss vss nmos_lvt nfin=2 l=21n     $ three-high stack on the terminal path

* latch zero while pck is high
Nzlt1 zerob pck za vss nmos_lvt nfin=1 l=21n   $ transmission gate, minimum size
Nzlt2 zerob pckb za vdd pmos_lvt nfin=1 l=21n  $ transmission gate, minimum size
Nzlip zl za vdd vdd pmos_lvt nfin=1 l=21n      $ minimum size
Nzlin zl za vss vss nmos_lvt nfin=1 l=21n      $ minimum size
Nzlf1 zf1 zl vdd vdd pmos_lvt nfin=1 l=21n     $ feedback, minimum size
Nzlf2 za pck zf1 vdd pmos_lvt nfin=1 l=21n     $ feedback, minimum size
Nzlf3 za pckb zf2 vss nmos_lvt nfin=1 l=21n    $ feedback, minimum size
Nzlf4 zf2 zl vss vss nmos_lvt nfin=1 l=21n     $ feedback, minimum size

* reload while pck is low after a divide-mode terminal count
* The reload writes M while gck is low, so it never fights an output stage, and it ends as pck rises, one gate ahead of gck.
Nldp1 lr1 za vdd vdd pmos_lvt nfin=2 l=21n     $ three-high NOR drives three reload gates
Nldp2 lr2 divb lr1 vdd pmos_lvt nfin=2 l=21n   $ three-high NOR drives three reload gates
Nldp3 ldr pck lr2 vdd pmos_lvt nfin=2 l=21n    $ three-high NOR drives three reload gates
Nldn1 ldr za vss vss nmos_lvt nfin=1 l=21n     $ minimum size
Nldn2 ldr divb vss vss nmos_lvt nfin=1 l=21n   $ minimum size
Nldn3 ldr pck vss vss nmos_lvt nfin=1 l=21n    $ releases the reload as pck rises

* pass the terminal count to tc while pck is low
* The second latch keeps the glitches of zerob during a count from reaching the detector and the window flop.
Ntct1 zl pckb tl vss nmos_lvt nfin=1 l=21n     $ transmission gate, minimum size
Ntct2 zl pck tl vdd pmos_lvt nfin=1 l=21n      $ transmission gate, minimum size
Ntcip tlb tl vdd vdd pmos_lvt nfin=1 l=21n     $ minimum size
Ntcin tlb tl vss vss nmos_lvt nfin=1 l=21n     $ minimum size
Ntcf1 tf1 tlb vdd vdd pmos_lvt nfin=1 l=21n    $ feedback, minimum size
Ntcf2 tl pckb tf1 vdd pmos_lvt nfin=1 l=21n    $ feedback, minimum size
Ntcf3 tl pck tf2 vss nmos_lvt nfin=1 l=21n     $ feedback, minimum size
Ntcf4 tf2 tlb vss vss nmos_lvt nfin=1 l=21n    $ feedback, minimum size
Ntcop tc tlb vdd vdd pmos_lvt nfin=2 l=21n     $ drives the detector and the window flop
Ntcon tc tlb vss vss nmos_lvt nfin=2 l=21n     $ drives the detector and the window flop

* swallow while the low bits are at or below S
* le is high when q1 q0 <= s1 s0.
Nlen1 le q1 lea vss nmos_lvt nfin=1 l=21n      $ comparator, minimum size
Nlen2 lea s1b vss vss nmos_lvt nfin=1 l=21n    $ comparator, minimum size
Nlen3 le q0 leb vss nmos_lvt nfin=1 l=21n      $ comparator, minimum size
Nlen4 leb s0b lec vss nmos_lvt nfin=1 l=21n    $ comparator, minimum size
Nlen5 lec q1 vss vss nmos_lvt nfin=1 l=21n     $ comparator, minimum size
Nlen6 lec s1b vss vss nmos_lvt nfin=1 l=21n    $ comparator, minimum size
Nlep1 led q1 vdd vdd pmos_lvt nfin=1 l=21n     $ comparator, minimum size
Nlep2 led s1b vdd vdd pmos_lvt nfin=1 l=21n    $ comparator, minimum size
Nlep3 le q0 led vdd pmos_lvt nfin=1 l=21n      $ comparator, minimum size
Nlep4 le s0b led vdd pmos_lvt nfin=1 l=21n     $ comparator, minimum size
Nlep5 lee q1 led vdd pmos_lvt nfin=1 l=21n     $ comparator, minimum size
Nlep6 le s1b lee vdd pmos_lvt nfin=1 l=21n     $ comparator, minimum size
Nmcp1 mcb div vdd vdd pmos_lvt nfin=1 l=21n    $ minimum size
Nmcp2 mcb qb2 vdd vdd pmos_lvt nfin=1 l=21n    $ minimum size
Nmcp3 mcb le vdd vdd pmos_lvt nfin=1 l=21n     $ minimum size
Nmcn1 mcb div mc1 vss nmos_lvt nfin=2 l=21n    $ three-high stack
Nmcn2 mc1 qb2 mc2 vss nmos_lvt nfin=2 l=21n    $ three-high stack
Nmcn3 mc2 le vss vss nmos_lvt nfin=2 l=21n     $ three-high stack
Nmcop mc mcb vdd vdd pmos_lvt nfin=1 l=21n     $ drives one prescaler inverter
Nmcon mc mcb vss vss nmos_lvt nfin=1 l=21n     $ drives one prescaler inverter

* load every internal net
crstb rstb vss {cwire}
cdivb divb vss {cwire}
cenb enb vss {cwire}
cs0b s0b vss {cwire}
cs1b s1b vss {cwire}
cpckb pckb vss {cwire}
cst1 st1 vss {cwire}
cstop stop vss {cwire}
cen1 en1 vss {cwire}
cen2 en2 vss {cwire}
cenin enin vss {cwire}
cel el vss {cwire}
celb elb vss {cwire}
cef1 ef1 vss {cwire}
cef2 ef2 vss {cwire}
cgckb gckb vss {cwire}
cgc1 gc1 vss {cwire}
cgck gck vss {cwire}
cqb0 qb0 vss {cwire}
cqb1 qb1 vss {cwire}
cqb2 qb2 vss {cwire}
cqb3 qb3 vss {cwire}
cqb4 qb4 vss {cwire}
cqb5 qb5 vss {cwire}
cqb6 qb6 vss {cwire}
cqb7 qb7 vss {cwire}
cqb8 qb8 vss {cwire}
cz2b z2b vss {cwire}
cz2m z2m vss {cwire}
ct2 t2 vss {cwire}
cz3m z3m vss {cwire}
cz3 z3 vss {cwire}
ct3m1 t3m1 vss {cwire}
ct3m2 t3m2 vss {cwire}
ct3 t3 vss {cwire}
ctb3 tb3 vss {cwire}
ctb4 tb4 vss {cwire}
cz4m z4m vss {cwire}
ct4 t4 vss {cwire}
cz5m z5m vss {cwire}
ct5 t5 vss {cwire}
ctb5 tb5 vss {cwire}
ctb6 tb6 vss {cwire}
cz6m z6m vss {cwire}
ct6 t6 vss {cwire}
cz7m z7m vss {cwire}
ct7 t7 vss {cwire}
ctb7 tb7 vss {cwire}
ctb8 tb8 vss {cwire}
cz8m z8m vss {cwire}
ct8 t8 vss {cwire}
crl0 rl0 vss {cwire}
crl1 rl1 vss {cwire}
crl2 rl2 vss {cwire}
cu1m1 u1m1 vss {cwire}
cu1m2 u1m2 vss {cwire}
cu1 u1 vss {cwire}
cu2m1 u2m1 vss {cwire}
cu2m2 u2m2 vss {cwire}
cu2 u2 vss {cwire}
czerob zerob vss {cwire}
czr1 zr1 vss {cwire}
czr2 zr2 vss {cwire}
cza za vss {cwire}
czl zl vss {cwire}
czf1 zf1 vss {cwire}
czf2 zf2 vss {cwire}
clr1 lr1 vss {cwire}
clr2 lr2 vss {cwire}
cldr ldr vss {cwire}
ctl tl vss {cwire}
ctlb tlb vss {cwire}
ctf1 tf1 vss {cwire}
ctf2 tf2 vss {cwire}
cle le vss {cwire}
clea lea vss {cwire}
cleb leb vss {cwire}
clec lec vss {cwire}
cled led vss {cwire}
clee lee vss {cwire}
cmcb mcb vss {cwire}
cmc1 mc1 vss {cwire}
cmc2 mc2 vss {cwire}
.ends crebs_pcnt

* CREBS charge pump
.subckt crebs_cp vdd vss ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune

* control inverters
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Nenn enb en vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size
Ncp0 cb0 c0 vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Ncn0 cb0 c0 vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size
Ncp1 cb1 c1 vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Ncn1 cb1 c1 vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size
Ncp2 cb2 c2 vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Ncn2 cb2 c2 vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size
Ncp3 cb3 c3 vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Ncn3 cb3 c3 vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size
Ncp4 cb4 c4 vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Ncn4 cb4 c4 vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size
Ncp5 cb5 c5 vdd vdd pmos_lvt nfin=1 l=21n $ static control, minimum size
Ncn5 cb5 c5 vss vss nmos_lvt nfin=1 l=21n $ static control, minimum size

* gate the bias lines with en
* Every switch that passes ib_pump or vbn is a transmission gate. At ss and -40 C ib_pump sits near
* 0.25 V and vbn at 0.40 to 0.43 V, which leaves the lvt half 0.24 to 0.27 V of drive, below its
* 0.30 V threshold, so the gate line's level would be a leakage ratio. The slvt half is the one in
* strong inversion there, 0.12 to 0.15 V above its threshold after 45 mV of mismatch.
Npass vbpe enb ib_pump vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, strong above mid-rail
Npassn vbpe en ib_pump vss nmos_slvt nfin=1 l=21n $ n half, strong inversion at ib_pump's 0.25 V at ss and -40 C
Npoff vbpe en vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Nnpass vbne en vbn vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, strong below mid-rail
Nnpassp vbne enb vbn vdd pmos_slvt nfin=1 l=21n $ p half, strong inversion at vbn's 0.43 V at ss and -40 C
Nnoff vbne enb vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss

* bit gate switches
* Switching the unit gates keeps every series device out of the current path, so the
* units keep their full headroom at the ends of the tuning window. The switches that pass
* vbpe and vbne are transmission gates, as above.
Ngpp0 gp0 cb0 vbpe vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, as Npass
Ngppn0 gp0 c0 vbpe vss nmos_slvt nfin=1 l=21n $ n half, as Npassn
Ngpo0 gp0 c0 vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Ngnp0 gn0 c0 vbne vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, as Nnpass
Ngnpp0 gn0 cb0 vbne vdd pmos_slvt nfin=1 l=21n $ p half, as Nnpassp
Ngno0 gn0 cb0 vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss
Ngpp1 gp1 cb1 vbpe vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, as Npass
Ngppn1 gp1 c1 vbpe vss nmos_slvt nfin=1 l=21n $ n half, as Npassn
Ngpo1 gp1 c1 vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Ngnp1 gn1 c1 vbne vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, as Nnpass
Ngnpp1 gn1 cb1 vbne vdd pmos_slvt nfin=1 l=21n $ p half, as Nnpassp
Ngno1 gn1 cb1 vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss
Ngpp2 gp2 cb2 vbpe vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, as Npass
Ngppn2 gp2 c2 vbpe vss nmos_slvt nfin=1 l=21n $ n half, as Npassn
Ngpo2 gp2 c2 vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Ngnp2 gn2 c2 vbne vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, as Nnpass
Ngnpp2 gn2 cb2 vbne vdd pmos_slvt nfin=1 l=21n $ p half, as Nnpassp
Ngno2 gn2 cb2 vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss
Ngpp3 gp3 cb3 vbpe vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, as Npass
Ngppn3 gp3 c3 vbpe vss nmos_slvt nfin=1 l=21n $ n half, as Npassn
Ngpo3 gp3 c3 vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Ngnp3 gn3 c3 vbne vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, as Nnpass
Ngnpp3 gn3 cb3 vbne vdd pmos_slvt nfin=1 l=21n $ p half, as Nnpassp
Ngno3 gn3 cb3 vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss
Ngpp4 gp4 cb4 vbpe vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, as Npass
Ngppn4 gp4 c4 vbpe vss nmos_slvt nfin=1 l=21n $ n half, as Npassn
Ngpo4 gp4 c4 vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Ngnp4 gn4 c4 vbne vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, as Nnpass
Ngnpp4 gn4 cb4 vbne vdd pmos_slvt nfin=1 l=21n $ p half, as Nnpassp
Ngno4 gn4 cb4 vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss
Ngpp5 gp5 cb5 vbpe vdd pmos_lvt nfin=1 l=21n $ p half of a transmission gate, as Npass
Ngppn5 gp5 c5 vbpe vss nmos_slvt nfin=1 l=21n $ n half, as Npassn
Ngpo5 gp5 c5 vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only, passes vdd
Ngnp5 gn5 c5 vbne vss nmos_lvt nfin=1 l=21n $ n half of a transmission gate, as Nnpass
Ngnpp5 gn5 cb5 vbne vdd pmos_slvt nfin=1 l=21n $ p half, as Nnpassp
Ngno5 gn5 cb5 vss vss nmos_lvt nfin=1 l=21n $ pull-down only, passes vss

* up DAC, bit k is 2^k units on one source resistor of 60 kOhm / 2^k
* The resistors drop the same voltage at every bit, so the ratios hold whatever their spread.
* They drop 75 mV rather than the down DAC's 100 mV, to keep the up units in saturation
* at the top of the lock window.
rup0 vdd sup0 {60k*rscale} $ 75 mV at 1.25 uA a unit
rup1 vdd sup1 {30k*rscale} $ 75 mV at 1.25 uA a unit
rup2 vdd sup2 {15k*rscale} $ 75 mV at 1.25 uA a unit
rup3 vdd sup3 {7.5k*rscale} $ 75 mV at 1.25 uA a unit
rup4 vdd sup4 {3.75k*rscale} $ 75 mV at 1.25 uA a unit
rup5 vdd sup5 {1.875k*rscale} $ 75 mV at 1.25 uA a unit
Nup0_0 p gp0 sup0 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup1_0 p gp1 sup1 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup1_1 p gp1 sup1 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_0 p gp2 sup2 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_1 p gp2 sup2 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_2 p gp2 sup2 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_3 p gp2 sup2 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_0 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_1 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_2 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_3 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_4 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_5 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_6 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_7 p gp3 sup3 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_0 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_1 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_2 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_3 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_4 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_5 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_6 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_7 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_8 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_9 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_10 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_11 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_12 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_13 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_14 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_15 p gp4 sup4 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_0 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_1 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_2 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_3 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_4 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_5 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_6 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_7 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_8 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_9 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_10 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_11 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_12 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_13 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_14 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_15 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_16 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_17 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_18 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_19 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_20 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_21 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_22 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_23 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_24 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_25 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_26 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_27 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_28 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_29 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_30 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_31 p gp5 sup5 vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance

* down DAC, bit k is 2^k units on one source resistor of 80 kOhm / 2^k
rdn0 sdn0 vss {80k*rscale} $ 100 mV at 1.25 uA a unit
rdn1 sdn1 vss {40k*rscale} $ 100 mV at 1.25 uA a unit
rdn2 sdn2 vss {20k*rscale} $ 100 mV at 1.25 uA a unit
rdn3 sdn3 vss {10k*rscale} $ 100 mV at 1.25 uA a unit
rdn4 sdn4 vss {5k*rscale} $ 100 mV at 1.25 uA a unit
rdn5 sdn5 vss {2.5k*rscale} $ 100 mV at 1.25 uA a unit
Ndn0_0 n gn0 sdn0 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn1_0 n gn1 sdn1 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn1_1 n gn1 sdn1 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_0 n gn2 sdn2 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_1 n gn2 sdn2 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_2 n gn2 sdn2 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_3 n gn2 sdn2 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_0 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_1 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_2 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_3 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_4 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_5 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_6 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_7 n gn3 sdn3 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_0 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_1 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_2 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_3 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_4 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_5 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_6 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_7 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_8 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_9 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_10 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_11 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_12 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_13 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_14 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_15 n gn4 sdn4 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_0 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_1 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_2 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_3 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_4 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_5 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_6 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_7 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_8 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_9 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_10 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_11 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_12 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_13 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_14 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_15 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_16 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_17 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_18 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_19 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_20 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_21 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_22 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_23 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_24 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_25 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_26 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_27 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_28 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_29 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_30 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_31 n gn5 sdn5 vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance

* steering switches
Nsup vtune upb p vdd pmos_slvt nfin=8 l=21n $ 5 uA a fin at code 33
Nsud dump up p vdd pmos_slvt nfin=8 l=21n $ twin of Nsup
Nsdn vtune dn n vss nmos_slvt nfin=8 l=21n $ 5 uA a fin at code 33
Nsdd dump dnb n vss nmos_slvt nfin=8 l=21n $ twin of Nsdn

* dump node
* The dump node has no buffer. Both DACs feed it while the pump is idle, so it settles
* where their currents balance, which the replica loop places at vtune.
cdump dump vss {0.5p*cscale}

* replica branch
rrp vdd srp {3.75k*rscale} $ 60 kOhm a unit
Nrp0 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp1 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp2 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp3 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp4 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp5 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp6 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp7 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp8 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp9 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp10 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp11 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp12 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp13 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp14 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrp15 pr ib_pump srp vdd pmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrsp x vss pr vdd pmos_slvt nfin=4 l=21n $ half of Nsup, equal current density
Nrsn x vdd nr vss nmos_slvt nfin=4 l=21n $ half of Nsdn
Nrn0 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn1 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn2 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn3 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn4 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn5 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn6 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn7 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn8 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn9 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn10 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn11 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn12 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn13 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn14 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
Nrn15 nr vbn srn vss nmos_lvt nfin=1 l=42n $ DAC unit, sixteen carry 21 uA
rrn srn vss {5k*rscale} $ 80 kOhm a unit

* amplifier tail bias
rbp vdd sbp {30k*rscale} $ 60 kOhm a unit, or ib_pump would open these units far beyond 1.25 uA
Nbp0 nb0 ib_pump sbp vdd pmos_lvt nfin=1 l=42n $ 1.25 uA units
Nbp1 nb0 ib_pump sbp vdd pmos_lvt nfin=1 l=42n $ 1.25 uA units
Nbn0 nb0 nb0 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA units
Nbn1 nb0 nb0 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA units

* replica amplifier, n input half
* Two complementary halves share the output, so that one of them works at either end
* of the 0.2 to 0.5 V input range. Each half mirrors both drain currents to the output,
* so that vbn can swing below the input pair's tail.
* Every device is a group of one-fin units, and every mirror is degenerated, because the
* offset of x against vtune moves the down current by several percent near the window's
* ends, where the units leave saturation. One-fin single devices gave 28 mV of offset.
* Each output copy has the length of its diode. Outputs twice as long set x 1 to 5 mV above
* vtune over the corners, since their mirrors were not one to one, and up ran 2.2% above down
* at 0.2 V with fast passives on slow transistors.
* The tail keeps its source on vss, because at the bottom of the input range tn falls to
* about 20 mV, and a degenerated tail would sit there with no current at all.
Nnt0 tn nb0 vss vss nmos_lvt nfin=1 l=42n $ 2.5 uA tail
Nnt1 tn nb0 vss vss nmos_lvt nfin=1 l=42n $ 2.5 uA tail
Nnia0 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia1 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia2 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia3 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia4 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia5 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia6 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnia7 na x tn vss nmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Nnib0 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib1 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib2 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib3 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib4 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib5 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib6 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
Nnib7 nb vtune tn vss nmos_slvt nfin=1 l=21n $ as Nnia
rnda vdd snda {40k*rscale} $ 50 mV at 1.25 uA
Nnda0 na na snda vdd pmos_lvt nfin=1 l=42n $ diode load
Nnda1 na na snda vdd pmos_lvt nfin=1 l=42n $ diode load
Nnda2 na na snda vdd pmos_lvt nfin=1 l=42n $ diode load
Nnda3 na na snda vdd pmos_lvt nfin=1 l=42n $ diode load
rnoa vdd snoa {40k*rscale} $ 50 mV at 1.25 uA
Nnoa0 vbn na snoa vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Nnoa1 vbn na snoa vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Nnoa2 vbn na snoa vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Nnoa3 vbn na snoa vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
rndb vdd sndb {40k*rscale} $ 50 mV at 1.25 uA
Nndb0 nb nb sndb vdd pmos_lvt nfin=1 l=42n $ diode load
Nndb1 nb nb sndb vdd pmos_lvt nfin=1 l=42n $ diode load
Nndb2 nb nb sndb vdd pmos_lvt nfin=1 l=42n $ diode load
Nndb3 nb nb sndb vdd pmos_lvt nfin=1 l=42n $ diode load
rnob vdd snob {40k*rscale} $ 50 mV at 1.25 uA
Nnob0 nc nb snob vdd pmos_lvt nfin=1 l=42n $ matches its diode
Nnob1 nc nb snob vdd pmos_lvt nfin=1 l=42n $ matches its diode
Nnob2 nc nb snob vdd pmos_lvt nfin=1 l=42n $ matches its diode
Nnob3 nc nb snob vdd pmos_lvt nfin=1 l=42n $ matches its diode
rndc sndc vss {80k*rscale} $ 100 mV at 1.25 uA
rnoc snoc vss {80k*rscale} $ as rndc
Nndc0 nc nc sndc vss nmos_lvt nfin=1 l=42n $ mirror diode
Nndc1 nc nc sndc vss nmos_lvt nfin=1 l=42n $ mirror diode
Nndc2 nc nc sndc vss nmos_lvt nfin=1 l=42n $ mirror diode
Nndc3 nc nc sndc vss nmos_lvt nfin=1 l=42n $ mirror diode
Nnoc0 vbn nc snoc vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Nnoc1 vbn nc snoc vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Nnoc2 vbn nc snoc vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Nnoc3 vbn nc snoc vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one

* replica amplifier, p input half
rpt vdd spt {30k*rscale} $ as rbp
Npt0 tp ib_pump spt vdd pmos_lvt nfin=1 l=42n $ 2.5 uA tail
Npt1 tp ib_pump spt vdd pmos_lvt nfin=1 l=42n $ 2.5 uA tail
Npia0 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia1 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia2 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia3 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia4 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia5 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia6 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npia7 pa x tp vdd pmos_slvt nfin=1 l=21n $ one of eight one-fin inputs a side
Npib0 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib1 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib2 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib3 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib4 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib5 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib6 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
Npib7 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ as Npia
rpda spda vss {40k*rscale} $ as the n half's
Npda0 pa pa spda vss nmos_lvt nfin=1 l=42n $ diode load
Npda1 pa pa spda vss nmos_lvt nfin=1 l=42n $ diode load
Npda2 pa pa spda vss nmos_lvt nfin=1 l=42n $ diode load
Npda3 pa pa spda vss nmos_lvt nfin=1 l=42n $ diode load
rpoa spoa vss {40k*rscale} $ as the n half's
Npoa0 vbn pa spoa vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Npoa1 vbn pa spoa vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Npoa2 vbn pa spoa vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Npoa3 vbn pa spoa vss nmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
rpdb spdb vss {40k*rscale} $ as the n half's
Npdb0 pb pb spdb vss nmos_lvt nfin=1 l=42n $ diode load
Npdb1 pb pb spdb vss nmos_lvt nfin=1 l=42n $ diode load
Npdb2 pb pb spdb vss nmos_lvt nfin=1 l=42n $ diode load
Npdb3 pb pb spdb vss nmos_lvt nfin=1 l=42n $ diode load
rpob spob vss {40k*rscale} $ as the n half's
Npob0 pc pb spob vss nmos_lvt nfin=1 l=42n $ matches its diode
Npob1 pc pb spob vss nmos_lvt nfin=1 l=42n $ matches its diode
Npob2 pc pb spob vss nmos_lvt nfin=1 l=42n $ matches its diode
Npob3 pc pb spob vss nmos_lvt nfin=1 l=42n $ matches its diode
rpdc vdd spdc {80k*rscale} $ 100 mV at 1.25 uA
rpoc vdd spoc {80k*rscale} $ as rndc
Npdc0 pc pc spdc vdd pmos_lvt nfin=1 l=42n $ mirror diode
Npdc1 pc pc spdc vdd pmos_lvt nfin=1 l=42n $ mirror diode
Npdc2 pc pc spdc vdd pmos_lvt nfin=1 l=42n $ mirror diode
Npdc3 pc pc spdc vdd pmos_lvt nfin=1 l=42n $ mirror diode
Npoc0 vbn pc spoc vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Npoc1 vbn pc spoc vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Npoc2 vbn pc spoc vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one
Npoc3 vbn pc spoc vdd pmos_lvt nfin=1 l=42n $ as long as its diode, so the mirror is one to one

* loop compensation
ccomp vbn vss {0.5p*cscale}

* wire loads
cw_enb enb vss {cwire}
cw_vbpe vbpe vss {cwire}
cw_vbne vbne vss {cwire}
cw_vbn vbn vss {cwire}
cw_p p vss {cwire}
cw_n n vss {cwire}
cw_dump dump vss {cwire}
cw_pr pr vss {cwire}
cw_x x vss {cwire}
cw_nr nr vss {cwire}
cw_nb0 nb0 vss {cwire}
cw_tn tn vss {cwire}
cw_tp tp vss {cwire}
cw_na na vss {cwire}
cw_nb nb vss {cwire}
cw_nc nc vss {cwire}
cw_pa pa vss {cwire}
cw_pb pb vss {cwire}
cw_pc pc vss {cwire}
cw_cb0 cb0 vss {cwire}
cw_cb1 cb1 vss {cwire}
cw_cb2 cb2 vss {cwire}
cw_cb3 cb3 vss {cwire}
cw_cb4 cb4 vss {cwire}
cw_cb5 cb5 vss {cwire}
cw_gp0 gp0 vss {cwire}
cw_gp1 gp1 vss {cwire}
cw_gp2 gp2 vss {cwire}
cw_gp3 gp3 vss {cwire}
cw_gp4 gp4 vss {cwire}
cw_gp5 gp5 vss {cwire}
cw_gn0 gn0 vss {cwire}
cw_gn1 gn1 vss {cwire}
cw_gn2 gn2 vss {cwire}
cw_gn3 gn3 vss {cwire}
cw_gn4 gn4 vss {cwire}
cw_gn5 gn5 vss {cwire}
cw_sup0 sup0 vss {cwire}
cw_sup1 sup1 vss {cwire}
cw_sup2 sup2 vss {cwire}
cw_sup3 sup3 vss {cwire}
cw_sup4 sup4 vss {cwire}
cw_sup5 sup5 vss {cwire}
cw_sdn0 sdn0 vss {cwire}
cw_sdn1 sdn1 vss {cwire}
cw_sdn2 sdn2 vss {cwire}
cw_sdn3 sdn3 vss {cwire}
cw_sdn4 sdn4 vss {cwire}
cw_sdn5 sdn5 vss {cwire}
cw_srp srp vss {cwire}
cw_srn srn vss {cwire}
cw_sbp sbp vss {cwire}
cw_spt spt vss {cwire}
cw_snda snda vss {cwire}
cw_snoa snoa vss {cwire}
cw_sndb sndb vss {cwire}
cw_snob snob vss {cwire}
cw_sndc sndc vss {cwire}
cw_snoc snoc vss {cwire}
cw_spda spda vss {cwire}
cw_spoa spoa vss {cwire}
cw_spdb spdb vss {cwire}
cw_spob spob vss {cwire}
cw_spdc spdc vss {cwire}
cw_spoc spoc vss {cwire}
.ends crebs_cp

* CREBS charge pump
.subckt crebs_cp vdd vss ib_pump en up upb dn dnb c0 c1 c2 c3 c4 c5 vtune

* reference diode, ib_pump is vbp
Nref0 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref1 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref2 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref3 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref4 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref5 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref6 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA
Nref7 ib_pump ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit density, eight carry 10 uA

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
Npass vbpe enb ib_pump vdd pmos_lvt nfin=1 l=21n $ passes vbp and vdd fully, no DC current
Npoff vbpe en vdd vdd pmos_lvt nfin=1 l=21n $ pull-up only
Nnpass vbne en vbn vss nmos_lvt nfin=1 l=21n $ passes vbn and vss fully, no DC current
Nnoff vbne enb vss vss nmos_lvt nfin=1 l=21n $ pull-down only

* bit gate switches
* Switching the unit gates keeps every series device out of the current path, so the
* units keep their full headroom at the ends of the tuning window.
Ngpp0 gp0 cb0 vbpe vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpo0 gp0 c0 vdd vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngnp0 gn0 c0 vbne vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngno0 gn0 cb0 vss vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpp1 gp1 cb1 vbpe vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpo1 gp1 c1 vdd vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngnp1 gn1 c1 vbne vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngno1 gn1 cb1 vss vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpp2 gp2 cb2 vbpe vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpo2 gp2 c2 vdd vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngnp2 gn2 c2 vbne vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngno2 gn2 cb2 vss vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpp3 gp3 cb3 vbpe vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpo3 gp3 c3 vdd vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngnp3 gn3 c3 vbne vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngno3 gn3 cb3 vss vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpp4 gp4 cb4 vbpe vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpo4 gp4 c4 vdd vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngnp4 gn4 c4 vbne vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngno4 gn4 cb4 vss vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpp5 gp5 cb5 vbpe vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngpo5 gp5 c5 vdd vdd pmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngnp5 gn5 c5 vbne vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current
Ngno5 gn5 cb5 vss vss nmos_lvt nfin=1 l=21n $ gate line only, no DC current

* up DAC, bit k is 2^k units
Nup0_0 p gp0 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup1_0 p gp1 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup1_1 p gp1 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_0 p gp2 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_1 p gp2 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_2 p gp2 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup2_3 p gp2 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_0 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_1 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_2 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_3 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_4 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_5 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_6 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup3_7 p gp3 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_0 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_1 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_2 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_3 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_4 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_5 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_6 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_7 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_8 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_9 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_10 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_11 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_12 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_13 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_14 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup4_15 p gp4 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_0 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_1 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_2 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_3 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_4 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_5 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_6 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_7 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_8 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_9 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_10 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_11 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_12 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_13 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_14 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_15 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_16 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_17 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_18 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_19 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_20 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_21 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_22 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_23 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_24 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_25 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_26 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_27 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_28 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_29 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_30 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Nup5_31 p gp5 vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance

* down DAC, bit k is 2^k units
Ndn0_0 n gn0 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn1_0 n gn1 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn1_1 n gn1 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_0 n gn2 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_1 n gn2 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_2 n gn2 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn2_3 n gn2 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_0 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_1 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_2 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_3 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_4 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_5 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_6 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn3_7 n gn3 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_0 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_1 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_2 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_3 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_4 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_5 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_6 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_7 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_8 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_9 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_10 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_11 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_12 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_13 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_14 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn4_15 n gn4 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_0 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_1 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_2 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_3 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_4 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_5 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_6 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_7 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_8 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_9 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_10 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_11 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_12 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_13 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_14 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_15 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_16 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_17 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_18 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_19 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_20 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_21 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_22 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_23 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_24 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_25 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_26 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_27 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_28 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_29 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_30 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance
Ndn5_31 n gn5 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA unit, long for output resistance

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
Nrp0 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp1 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp2 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp3 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp4 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp5 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp6 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrp7 pr ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrsp x vss pr vdd pmos_slvt nfin=2 l=21n $ a quarter of Nsup, equal current density
Nrsn x vdd nr vss nmos_slvt nfin=2 l=21n $ a quarter of Nsdn
Nrn0 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn1 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn2 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn3 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn4 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn5 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn6 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA
Nrn7 nr vbn vss vss nmos_lvt nfin=1 l=42n $ DAC unit, eight carry 10 uA

* amplifier tail bias
Nbp0 nb0 ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA units
Nbp1 nb0 ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ 1.25 uA units
Nbn0 nb0 nb0 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA units
Nbn1 nb0 nb0 vss vss nmos_lvt nfin=1 l=42n $ 1.25 uA units

* replica amplifier, n input half
* Two complementary halves share the output, so that one of them works at either end
* of the 0.2 to 0.5 V input range. Each half mirrors both drain currents to the output,
* so that vbn can swing below the input pair's tail.
Nnt0 tn nb0 vss vss nmos_lvt nfin=1 l=42n $ 2.5 uA tail
Nnt1 tn nb0 vss vss nmos_lvt nfin=1 l=42n $ 2.5 uA tail
Nni0 na x tn vss nmos_slvt nfin=1 l=21n $ lowest threshold for input headroom
Nni1 nb vtune tn vss nmos_slvt nfin=1 l=21n $ lowest threshold for input headroom
Nnd0 na na vdd vdd pmos_lvt nfin=1 l=42n $ diode loads
Nnd1 nb nb vdd vdd pmos_lvt nfin=1 l=42n $ diode loads
Nno0 vbn na vdd vdd pmos_lvt nfin=1 l=84n $ long outputs for gain
Nno1 nc nb vdd vdd pmos_lvt nfin=1 l=42n $ matches its diode
Nnc0 nc nc vss vss nmos_lvt nfin=1 l=42n $ mirror diode
Nnc1 vbn nc vss vss nmos_lvt nfin=1 l=84n $ long outputs for gain

* replica amplifier, p input half
Npt0 tp ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ 2.5 uA tail
Npt1 tp ib_pump vdd vdd pmos_lvt nfin=1 l=42n $ 2.5 uA tail
Npi0 pa x tp vdd pmos_slvt nfin=1 l=21n $ lowest threshold for input headroom
Npi1 pb vtune tp vdd pmos_slvt nfin=1 l=21n $ lowest threshold for input headroom
Npd0 pa pa vss vss nmos_lvt nfin=1 l=42n $ diode loads
Npd1 pb pb vss vss nmos_lvt nfin=1 l=42n $ diode loads
Npo0 vbn pa vss vss nmos_lvt nfin=1 l=84n $ long outputs for gain
Npo1 pc pb vss vss nmos_lvt nfin=1 l=42n $ matches its diode
Npc0 pc pc vdd vdd pmos_lvt nfin=1 l=42n $ mirror diode
Npc1 vbn pc vdd vdd pmos_lvt nfin=1 l=84n $ long outputs for gain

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
.ends crebs_cp

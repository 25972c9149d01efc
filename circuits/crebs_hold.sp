* CREBS hold divider
.subckt crebs_hold vdd vss hold t0 t1 t2 vtune vc1

* hold and code buffers
Nhold0 holdb hold vss vss nmos_slvt nfin=2 l=21n $ drives eight gate inputs and the delay chain
Nhold1 holdb hold vdd vdd pmos_slvt nfin=2 l=21n $ drives eight gate inputs and the delay chain
Ncode0n t0b t0 vss vss nmos_slvt nfin=2 l=21n $ four gate inputs
Ncode0p t0b t0 vdd vdd pmos_slvt nfin=2 l=21n $ four gate inputs
Ncode1n t1b t1 vss vss nmos_slvt nfin=2 l=21n $ four gate inputs
Ncode1p t1b t1 vdd vdd pmos_slvt nfin=2 l=21n $ four gate inputs
Ncode2n t2b t2 vss vss nmos_slvt nfin=2 l=21n $ four gate inputs
Ncode2p t2b t2 vdd vdd pmos_slvt nfin=2 l=21n $ four gate inputs

* Delay the ladder enable by two stages more than the slowest tap gate, the pmos
* halves behind their select inverters. On release every tap switch then opens
* before the ladder floats up to vdd, so vc1 gets no kick.
Ndelay1n delay1 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay1p delay1 holdb vdd vdd pmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay2n delay2 delay1 vss vss nmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay2p delay2 delay1 vdd vdd pmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay3n delay3 delay2 vss vss nmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay3p delay3 delay2 vdd vdd pmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay4n delay4 delay3 vss vss nmos_slvt nfin=1 l=21n $ minimum, delay only
Ndelay4p delay4 delay3 vdd vdd pmos_slvt nfin=1 l=21n $ minimum, delay only
Nenablen enable delay4 vss vss nmos_slvt nfin=4 l=21n $ drives the 1200-fin enable gate in about 0.3 ns
Nenablep enable delay4 vdd vdd pmos_slvt nfin=4 l=21n $ drives the 1200-fin enable gate in about 0.3 ns

* Ladder from vdd, switched at the foot only. Released, it rests at vdd, so every
* off tap switch sits with its gate at least vc1 below its source and leaks little.
* rfoot is short by the enable's on-resistance at tt (4.9 ohm) to keep the taps exact.
rtop vdd tap7 {182*rscale}
rstep7 tap7 tap6 {18*rscale}
rstep6 tap6 tap5 {18*rscale}
rstep5 tap5 tap4 {18*rscale}
rstep4 tap4 tap3 {18*rscale}
rstep3 tap3 tap2 {18*rscale}
rstep2 tap2 tap1 {18*rscale}
rstep1 tap1 tap0 {18*rscale}
rfoot tap0 foot {177.1*rscale}
Nenable foot enable vss vss nmos_rvt nfin=1200 l=21n $ 4.9 ohm, rvt for low leakage at 125 C while released

* tap decode, NOR of holdb and the code bits
Nsel0a sel0 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel0b sel0 t0 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel0c sel0 t1 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel0d sel0 t2 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel0e sel0 holdb sel0_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel0f sel0_1 t0 sel0_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel0g sel0_2 t1 sel0_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel0h sel0_3 t2 vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel1a sel1 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel1b sel1 t0b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel1c sel1 t1 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel1d sel1 t2 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel1e sel1 holdb sel1_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel1f sel1_1 t0b sel1_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel1g sel1_2 t1 sel1_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel1h sel1_3 t2 vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel2a sel2 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel2b sel2 t0 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel2c sel2 t1b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel2d sel2 t2 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel2e sel2 holdb sel2_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel2f sel2_1 t0 sel2_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel2g sel2_2 t1b sel2_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel2h sel2_3 t2 vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel3a sel3 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel3b sel3 t0b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel3c sel3 t1b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel3d sel3 t2 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel3e sel3 holdb sel3_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel3f sel3_1 t0b sel3_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel3g sel3_2 t1b sel3_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel3h sel3_3 t2 vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel4a sel4 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel4b sel4 t0 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel4c sel4 t1 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel4d sel4 t2b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel4e sel4 holdb sel4_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel4f sel4_1 t0 sel4_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel4g sel4_2 t1 sel4_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel4h sel4_3 t2b vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel5a sel5 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel5b sel5 t0b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel5c sel5 t1 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel5d sel5 t2b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel5e sel5 holdb sel5_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel5f sel5_1 t0b sel5_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel5g sel5_2 t1 sel5_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel5h sel5_3 t2b vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel6a sel6 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel6b sel6 t0 vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel6c sel6 t1b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel6d sel6 t2b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel6e sel6 holdb sel6_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel6f sel6_1 t0 sel6_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel6g sel6_2 t1b sel6_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel6h sel6_3 t2b vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel7a sel7 holdb vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel7b sel7 t0b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel7c sel7 t1b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel7d sel7 t2b vss vss nmos_slvt nfin=1 l=21n $ minimum, still opens the switch well ahead of the delayed enable
Nsel7e sel7 holdb sel7_1 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel7f sel7_1 t0b sel7_2 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel7g sel7_2 t1b sel7_3 vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns
Nsel7h sel7_3 t2b vdd vdd pmos_slvt nfin=3 l=21n $ four-high stack charges the switch gate in under 1 ns

* Tap switches. Each nmos is sized for about 170 ohm at ss and 125 C at its own tap,
* so the higher taps, with less gate drive, get more fins. Overdrives below are over
* the nmos_slvt threshold at ss, 0.665 V and -40 C less 3 sigma (45 mV) of mismatch,
* 0.239 V, and each resistance is the whole switch's there.
Ntap0 tap0 sel0 vc1 vss nmos_slvt nfin=60 l=21n $ nmos alone, strong inversion with 179 mV of overdrive at 0.247 V, 136 ohm
Ntap1 tap1 sel1 vc1 vss nmos_slvt nfin=64 l=21n $ nmos alone, strong inversion with 155 mV of overdrive at 0.271 V, 143 ohm
Ntap2 tap2 sel2 vc1 vss nmos_slvt nfin=68 l=21n $ nmos alone, strong inversion with 130 mV of overdrive at 0.296 V, 156 ohm
Ntap3 tap3 sel3 vc1 vss nmos_slvt nfin=74 l=21n $ nmos alone, strong inversion with 106 mV of overdrive at 0.320 V, 173 ohm

* Taps 4 to 7 are transmission gates, because their nmos has less than 100 mV of
* overdrive. Each pmos half is two devices in series whose midpoint is clamped to vss
* while the tap is off. A single pmos would leak from the ladder, which rests at vdd
* when released, into the filter (27 nA a fin for slvt at ss), whereas the clamped
* device on vc1 keeps its gate 0.165 V or more above its source. Each gate is sized
* for about 165 ohm at ss, 0.665 V and -40 C with 3 sigma on each of its devices.
* The pmos overdrives are over 0.237 V (slvt) and 0.298 V (lvt) there.
Ntap4 tap4 sel4 vc1 vss nmos_slvt nfin=82 l=21n $ nmos half, 81 mV of overdrive, about 170 ohm alone at ss and 125 C, 164 ohm with the pmos half
Nselb4n selb4 sel4 vss vss nmos_slvt nfin=2 l=21n $ turns the pmos half on within the nmos half's own rise
Nselb4p selb4 sel4 vdd vdd pmos_slvt nfin=4 l=21n $ opens the pmos half ahead of the delayed enable
Nptap4 tap4 selb4 mid4 vdd pmos_slvt nfin=64 l=21n $ ladder side, slvt for the least series resistance, 108 mV of overdrive, leaks to vss through the clamp when off
Npass4 mid4 selb4 vc1 vdd pmos_lvt nfin=92 l=21n $ filter side, lvt because its leakage reaches vc1 when released, 47 mV of overdrive
Nclamp4 mid4 selb4 vss vss nmos_slvt nfin=2 l=21n $ holds the midpoint near vss against the ladder side's leakage
Ntap5 tap5 sel5 vc1 vss nmos_slvt nfin=94 l=21n $ nmos half, 57 mV of overdrive, about 170 ohm alone at ss and 125 C, 165 ohm with the pmos half
Nselb5n selb5 sel5 vss vss nmos_slvt nfin=2 l=21n $ turns the pmos half on within the nmos half's own rise
Nselb5p selb5 sel5 vdd vdd pmos_slvt nfin=4 l=21n $ opens the pmos half ahead of the delayed enable
Nptap5 tap5 selb5 mid5 vdd pmos_slvt nfin=88 l=21n $ ladder side, slvt for the least series resistance, 132 mV of overdrive, leaks to vss through the clamp when off
Npass5 mid5 selb5 vc1 vdd pmos_lvt nfin=120 l=21n $ filter side, lvt because its leakage reaches vc1 when released, 71 mV of overdrive
Nclamp5 mid5 selb5 vss vss nmos_slvt nfin=2 l=21n $ holds the midpoint near vss against the ladder side's leakage
Ntap6 tap6 sel6 vc1 vss nmos_slvt nfin=110 l=21n $ nmos half, 32 mV of overdrive, about 170 ohm alone at ss and 125 C, 164 ohm with the pmos half
Nselb6n selb6 sel6 vss vss nmos_slvt nfin=2 l=21n $ turns the pmos half on within the nmos half's own rise
Nselb6p selb6 sel6 vdd vdd pmos_slvt nfin=4 l=21n $ opens the pmos half ahead of the delayed enable
Nptap6 tap6 selb6 mid6 vdd pmos_slvt nfin=114 l=21n $ ladder side, slvt for the least series resistance, 157 mV of overdrive, leaks to vss through the clamp when off
Npass6 mid6 selb6 vc1 vdd pmos_lvt nfin=146 l=21n $ filter side, lvt because its leakage reaches vc1 when released, 96 mV of overdrive
Nclamp6 mid6 selb6 vss vss nmos_slvt nfin=2 l=21n $ holds the midpoint near vss against the ladder side's leakage
Ntap7 tap7 sel7 vc1 vss nmos_slvt nfin=136 l=21n $ nmos half, 8 mV of overdrive, about 170 ohm alone at ss and 125 C, 165 ohm with the pmos half
Nselb7n selb7 sel7 vss vss nmos_slvt nfin=2 l=21n $ turns the pmos half on within the nmos half's own rise
Nselb7p selb7 sel7 vdd vdd pmos_slvt nfin=4 l=21n $ opens the pmos half ahead of the delayed enable
Nptap7 tap7 selb7 mid7 vdd pmos_slvt nfin=130 l=21n $ ladder side, slvt for the least series resistance, 181 mV of overdrive, leaks to vss through the clamp when off
Npass7 mid7 selb7 vc1 vdd pmos_lvt nfin=160 l=21n $ filter side, lvt because its leakage reaches vc1 when released, 120 mV of overdrive
Nclamp7 mid7 selb7 vss vss nmos_slvt nfin=2 l=21n $ holds the midpoint near vss against the ladder side's leakage

* vtune follows vc1
Nfollown vtune enable vc1 vss nmos_lvt nfin=4 l=21n $ 2 kohm against C2, settles well inside the vc1 time constant
Nfollowp vtune holdb vc1 vdd pmos_lvt nfin=4 l=21n $ 2 kohm against C2, settles well inside the vc1 time constant

* wire loads
cw_holdb holdb vss {cwire}
cw_t0b t0b vss {cwire}
cw_t1b t1b vss {cwire}
cw_t2b t2b vss {cwire}
cw_delay1 delay1 vss {cwire}
cw_delay2 delay2 vss {cwire}
cw_delay3 delay3 vss {cwire}
cw_delay4 delay4 vss {cwire}
cw_enable enable vss {cwire}
cw_foot foot vss {cwire}
cw_tap0 tap0 vss {cwire}
cw_tap1 tap1 vss {cwire}
cw_tap2 tap2 vss {cwire}
cw_tap3 tap3 vss {cwire}
cw_tap4 tap4 vss {cwire}
cw_tap5 tap5 vss {cwire}
cw_tap6 tap6 vss {cwire}
cw_tap7 tap7 vss {cwire}
cw_sel0 sel0 vss {cwire}
cw_sel0_1 sel0_1 vss {cwire}
cw_sel0_2 sel0_2 vss {cwire}
cw_sel0_3 sel0_3 vss {cwire}
cw_sel1 sel1 vss {cwire}
cw_sel1_1 sel1_1 vss {cwire}
cw_sel1_2 sel1_2 vss {cwire}
cw_sel1_3 sel1_3 vss {cwire}
cw_sel2 sel2 vss {cwire}
cw_sel2_1 sel2_1 vss {cwire}
cw_sel2_2 sel2_2 vss {cwire}
cw_sel2_3 sel2_3 vss {cwire}
cw_sel3 sel3 vss {cwire}
cw_sel3_1 sel3_1 vss {cwire}
cw_sel3_2 sel3_2 vss {cwire}
cw_sel3_3 sel3_3 vss {cwire}
cw_sel4 sel4 vss {cwire}
cw_sel4_1 sel4_1 vss {cwire}
cw_sel4_2 sel4_2 vss {cwire}
cw_sel4_3 sel4_3 vss {cwire}
cw_sel5 sel5 vss {cwire}
cw_sel5_1 sel5_1 vss {cwire}
cw_sel5_2 sel5_2 vss {cwire}
cw_sel5_3 sel5_3 vss {cwire}
cw_sel6 sel6 vss {cwire}
cw_sel6_1 sel6_1 vss {cwire}
cw_sel6_2 sel6_2 vss {cwire}
cw_sel6_3 sel6_3 vss {cwire}
cw_sel7 sel7 vss {cwire}
cw_sel7_1 sel7_1 vss {cwire}
cw_sel7_2 sel7_2 vss {cwire}
cw_sel7_3 sel7_3 vss {cwire}
cw_selb4 selb4 vss {cwire}
cw_mid4 mid4 vss {cwire}
cw_selb5 selb5 vss {cwire}
cw_mid5 mid5 vss {cwire}
cw_selb6 selb6 vss {cwire}
cw_mid6 mid6 vss {cwire}
cw_selb7 selb7 vss {cwire}
cw_mid7 mid7 vss {cwire}
.ends crebs_hold

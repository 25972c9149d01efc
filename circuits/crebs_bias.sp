* CREBS bias cell
.subckt crebs_bias vdd vss en run ib_pump ib_ring

* invert enable
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n $ logic level only
Nenn enb en vss vss nmos_lvt nfin=1 l=21n $ logic level only

* divide the supply
* Every current follows this divider directly, so the cell has no zero-current state and needs no start-up device.
Ndiv dv enb vdd vdd pmos_lvt nfin=1 l=21n $ switch for 1.75 uA
rdiv1 dv ref {200k*rscale}
rdiv2 ref vss {200k*rscale}

* set the ring's fixed current from half the supply
Nringtop ringtop enb vdd vdd pmos_lvt nfin=4 l=21n $ switch, 20 mV at 8.7 uA
rringtop ringtop ringref {40k*rscale}
rringbot ringref ringbot {40k*rscale}
Nringbot ringbot en vss vss nmos_lvt nfin=4 l=21n $ switch, so that both ends drop alike and the boost divider, switched the same way, agrees
Nring1 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring2 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring3 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring4 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring5 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring6 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring7 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring8 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring9 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring10 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring11 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring12 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring13 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring14 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nring15 diode ringref unitfoot vss nmos_slvt nfin=1 l=42n $ one-fin unit, 6.4 uA; the tuning device's flavour, so the tuning share holds over corners
Nunitfoot unitfoot vdd vss vss nmos_lvt nfin=30 l=21n $ always on; Nsinkfoot scaled by 1/67, so the boost sink matches the units

* mirror it into the fixed header's gate
Ndiode1 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode2 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode3 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode4 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode5 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode6 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode7 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode8 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode9 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode10 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
Ndiode11 diodrain diode diosource vdd pmos_slvt nfin=3 l=42n $ the fixed header's density, 33 fins in all, 1/19.7 of its 649
rdiolevel diodrain diolevel {1.13k*rscale} $ drops 130 mV, so the diode's drain sits at the header's drain voltage
Ndiodesw diolevel vdd diode vss nmos_slvt nfin=24 l=21n $ always on; Nsdrainsw scaled by 1/67
rdiosource diosource vdd {607*rscale} $ 20 kOhm a fin, as the header

* filter the header's gate
* The diode, units and divider are far too noisy for the header's gate, so they reach it through a
* 3.5 MOhm filter whose 15 pF sits in crebs_vco (3 kHz). The resistor's own noise is then what is
* left at 1 MHz. The header's gate leakage lifts ib_ring a few mV above diode over about 50 us.
rfilt diode ib_ring {3.5meg*rscale}

* bypass the filter while the diode finishes the precharge
* The boost copies leave ib_ring where they agree, which mismatch moves away from the diode's own
* level, so the diode itself settles the 15 pF through this switch before the first search window.
Nbypass diode bypass ib_ring vss nmos_slvt nfin=128 l=21n $ under 100 Ohm at 0.37 V of drive, a twentieth of the diode's 1/G; off by 0.33 V
Nfiltoff ib_ring en vdd vdd pmos_sram nfin=1 l=42n $ turns the header off; sram leaks 0.14 nA at 125 C, so the filter holds its level

* time the start pulse
rdelay en delay {12k*rscale}
cdelay delay vss {1p*cscale}
Ndelayp delayb delay vdd vdd pmos_slvt nfin=1 l=21n $ logic level only; slvt sets a DC level at -40 C
Ndelayn delayb delay vss vss nmos_slvt nfin=1 l=21n $ logic level only
Ndelayedp delayed delayb vdd vdd pmos_slvt nfin=1 l=21n $ logic level only
Ndelayedn delayed delayb vss vss nmos_slvt nfin=1 l=21n $ logic level only
Nstartp1 startmid enb vdd vdd pmos_slvt nfin=2 l=21n $ start = en and not delayed, about 8 ns at tt and 12 ns at ss
Nstartp2 start delayed startmid vdd pmos_slvt nfin=2 l=21n $ start = en and not delayed, about 8 ns at tt and 12 ns at ss
Nstartn1 start enb vss vss nmos_slvt nfin=1 l=21n $ start = en and not delayed
Nstartn2 start delayed vss vss nmos_slvt nfin=1 l=21n $ start = en and not delayed
Nstartbp startb start vdd vdd pmos_slvt nfin=4 l=21n $ drives the transmission gate's p side
Nstartbn startb start vss vss nmos_slvt nfin=4 l=21n $ drives the transmission gate's p side
Nstartdp startd startb vdd vdd pmos_slvt nfin=8 l=21n $ drives the transmission gate's n side
Nstartdn startd startb vss vss nmos_slvt nfin=8 l=21n $ drives the transmission gate's n side
Nboostbp boostb startd vdd vdd pmos_slvt nfin=8 l=21n $ one stage later, so the boost stops after the gate opens
Nboostbn boostb startd vss vss nmos_slvt nfin=8 l=21n $ one stage later, so the boost stops after the gate opens
Nboostdp boostd boostb vdd vdd pmos_slvt nfin=16 l=21n $ drives the 1600-fin switch
Nboostdn boostd boostb vss vss nmos_slvt nfin=16 l=21n $ drives the 1600-fin switch

* boost the diode while the filter's capacitor charges
* The boost diode and sink copy the diode and units at 67 times their size, so they hold nearly the
* same gate voltage with 1/67 of its resistance, and the transmission gate charges the 15 pF within
* 6 ns of en. Each copy has as many instances as the part it copies, so its offsets average as well
* as theirs. The idle boost network is held off by 0.33 V or more on every device that faces diode or
* ib_ring, because slvt devices off at Vgs = 0 leak microamperes at 125 C.
Nboosttop boosttop startb vdd vdd pmos_lvt nfin=16 l=21n $ switch, same drop as Nringtop at 4 times the current
rboosttop boosttop ringref {10k*rscale}
rboostbot ringref boostbot {10k*rscale}
Nboostbot boostbot startd vss vss nmos_lvt nfin=16 l=21n $ switch, same drop as Nringbot at 4 times the current
Nsdiode1 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode2 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode3 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode4 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode5 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode6 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode7 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode8 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode9 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode10 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
Nsdiode11 sdrain sgate ssource vdd pmos_slvt nfin=201 l=42n $ one of eleven, as the diode, 67 times its fins in all, 6.4 mA at tt
rssource ssource vdd {9.1*rscale} $ 67 times rdiosource's conductance
rslevel sdrain slevel {17*rscale} $ rdiolevel / 67
Nsdrainsw slevel boostd boost vss nmos_slvt nfin=1600 l=21n $ n switch, held off by 0.33 V while slevel rests at vdd
rsrest sdrain ssource {100k*rscale} $ holds the idle drain at the source
Nsgaten sgate boostd boost vss nmos_slvt nfin=4 l=21n $ closes the diode during the boost
Nsgatep sgate boostb boost vdd pmos_slvt nfin=4 l=21n $ closes the diode during the boost
Nsgateoff sgate boostd vdd vdd pmos_slvt nfin=2 l=21n $ holds the idle boost diode off
Nsink1 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink2 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink3 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink4 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink5 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink6 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink7 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink8 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink9 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink10 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink11 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink12 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink13 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink14 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsink15 boost sinkref sinkfoot vss nmos_slvt nfin=67 l=42n $ one of fifteen, as the units, 67 times their fins in all
Nsinkfoot sinkfoot boostd vss vss nmos_lvt nfin=2000 l=21n $ footer, 2 fins a unit fin as Nunitfoot
Nsinkfootup sinkfoot boostd vdd vdd pmos_slvt nfin=2 l=21n $ lifts the idle sink's source, so that it is held off by 0.33 V
Nsinkrefn sinkref boostd ringref vss nmos_slvt nfin=4 l=21n $ gate only
Nsinkrefp sinkref boostb ringref vdd pmos_slvt nfin=4 l=21n $ gate only
Nsinkoff sinkref boostb vss vss nmos_slvt nfin=2 l=21n $ holds the idle sink off
Ngaten boost startd ib_ring vss nmos_slvt nfin=600 l=21n $ wide, because it carries the 15 pF's charge at mid-supply
Ngatep boost startb ib_ring vdd pmos_slvt nfin=600 l=21n $ wide, because it carries the 15 pF's charge at mid-supply
rrest boost diode {10k*rscale} $ parks the idle boost node at diode, so the open gate has no voltage across it

* force x to ref
* The amplifier drives the gate line ib_pump of every pump unit, so the stack's current is set by
* rpump alone and passes through no mirror. Its offset over 350 mV is the reference's error.
Ntailsw tailsw enb vdd vdd pmos_lvt nfin=2 l=21n $ switch
Ntail tail ref tailsw vdd pmos_lvt nfin=1 l=42n $ 2.3 uA at tt with its gate at half the supply
Nina1 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina2 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina3 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina4 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina5 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina6 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina7 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina8 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina9 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina10 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina11 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina12 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina13 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina14 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina15 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Nina16 oa x tail vdd pmos_slvt nfin=1 l=42n $ one of sixteen one-fin inputs a side, 5.3 mV of offset for the pair
Ninb1 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb2 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb3 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb4 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb5 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb6 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb7 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb8 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb9 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb10 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb11 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb12 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb13 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb14 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb15 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Ninb16 ib_pump ref tail vdd pmos_slvt nfin=1 l=42n $ matches Nina
Nlda1 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda2 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda3 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda4 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda5 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda6 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda7 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nlda8 oa oa loada vss nmos_lvt nfin=1 l=42n $ one of eight load units a side
Nldb1 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb2 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb3 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb4 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb5 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb6 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb7 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
Nldb8 ib_pump oa loadb vss nmos_lvt nfin=1 l=42n $ matches Nlda
rloada loada loadfoot {80k*rscale} $ about 90 mV, cuts the loads' share of the offset threefold
rloadb loadb loadfoot {80k*rscale} $ as rloada
* Open the loads' foot while disabled, because Npumpoff would otherwise feed them through Ninb and Nina.
Nloadfoot loadfoot en vss vss nmos_lvt nfin=2 l=21n $ switch, 10 mV at most and shared by both sides
* Compensate at ib_pump, which faces vdd through the units' gates, to put the crossover far below the pole at x.
ccomp ib_pump vdd {1p*cscale}
Npumpoff ib_pump en vdd vdd pmos_lvt nfin=1 l=21n $ turns every pump unit off

* set the pump reference across rpump
rstack vdd stacksrc {3.75k*rscale} $ 60 kOhm a unit, as every pump unit
Nstack1 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack2 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack3 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack4 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack5 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack6 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack7 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack8 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack9 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack10 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack11 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack12 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack13 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack14 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack15 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
Nstack16 x ib_pump stacksrc vdd pmos_lvt nfin=1 l=42n $ the DAC unit at 1.3 uA; sixteen average its threshold
rpump x vss {16.47k*rscale} $ 21 uA at half the supply, so that code 33 gives 42.4 uA at tt

* drive the bypass from the sequencer
* run rises at a fixed count of reference cycles into the bias step, so the bypass opens at the same
* time at every corner. It is low while en is low, where the bypass joins two nodes that are both at vdd.
Nbypassp bypass run vdd vdd pmos_slvt nfin=2 l=21n $ drives the 128-fin bypass
Nbypassn bypass run vss vss nmos_slvt nfin=2 l=21n $ drives the 128-fin bypass

* add wire loads
cw1 enb vss {cwire}
cw2 dv vss {cwire}
cw3 ref vss {cwire}
cw4 oa vss {cwire}
cw5 tail vss {cwire}
cw6 tailsw vss {cwire}
cw7 x vss {cwire}
cw8 ringtop vss {cwire}
cw9 ringref vss {cwire}
cw10 ringbot vss {cwire}
cw11 unitfoot vss {cwire}
cw12 diode vss {cwire}
cw13 diodrain vss {cwire}
cw14 diolevel vss {cwire}
cw15 diosource vss {cwire}
cw16 delay vss {cwire}
cw17 delayb vss {cwire}
cw18 delayed vss {cwire}
cw19 startmid vss {cwire}
cw20 start vss {cwire}
cw21 startb vss {cwire}
cw22 startd vss {cwire}
cw23 boostb vss {cwire}
cw24 boostd vss {cwire}
cw25 boosttop vss {cwire}
cw26 boostbot vss {cwire}
cw27 sdrain vss {cwire}
cw28 sgate vss {cwire}
cw29 ssource vss {cwire}
cw30 slevel vss {cwire}
cw31 boost vss {cwire}
cw32 sinkfoot vss {cwire}
cw33 sinkref vss {cwire}
cw34 loada vss {cwire}
cw35 loadb vss {cwire}
cw36 stacksrc vss {cwire}
cw37 loadfoot vss {cwire}
cw39 bypass vss {cwire}
.ends crebs_bias

* CREBS ring and divider stand-in
.subckt crebs_ringdiv_model vdd vss vtune ib_ring fdiv fnom=5 n=20 fref=250meg tgrid=0 delay=100p
+ rise=10p duty=0.5 tref=0 fine=2p settle=4p coarse=50p

* look up the fitted band, 1 V a GHz
* crebs_ring_table is written by the loop bench from the ring fit at the corner being run.
xtable vtune vss freq crebs_ring_table

* integrate the ring phase beyond the target, 1 V a ring cycle
bexcess vss excess i=(v(freq,vss)-fnom)*1e-6
cexcess excess vss 1f
rexcess excess vss 1e13

* divider phase in reference cycles, taken one divider delay back
bphase phase vss v=(time-tgrid)*fref+(v(excess,vss)-delay*(v(freq,vss)-fnom)*1e9)/n+0.25

* Shape fdiv from the phase with tanh edges of 10 to 90% in rise, so its edges are continuous in
* time and the error control of the capacitor below finds them at any step cap. fdiv rises at a
* fraction of 0.25, so the wrap of the fraction falls in the low part, where both edges are flat.
bfrac frac vss v=v(phase,vss)-floor(v(phase,vss))
bdrive drive vss v=v(vdd,vss)*0.25*(1+tanh(2.1972*(v(frac,vss)-0.25)/(rise*fref)))
+ *(1+tanh(2.1972*(0.25+duty-v(frac,vss))/(rise*fref)))
rdrive drive fdiv 200
cdrive fdiv vss 5f

* Bound the time step near every edge at the detector's inputs. The detector's dynamic flops
* switch within a few ps, and a step that spans their switching fails to converge. ngspice then
* restarts the OSDI devices from the failed iterate, so one such failure ends the run.
Nguard phase crebs_ringdiv_guard
.model crebs_ringdiv_guard crebs_step_guard fine={fine} settle={settle} coarse={coarse} tref={tref}
+ period={1/fref} duty={duty}

* load ib_ring with the ring's filter capacitor
cfilt ib_ring vdd {15p*cscale}
.ends crebs_ringdiv_model

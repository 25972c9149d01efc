* CREBS oscillator stand-in
.subckt crebs_vco_model vdd vss vtune ib_ring b0 b1 b2 b3 ck f0=5g v0=0.35 kvco=4g bank=0.08 rise=20p
.func lvl(x) {0.5*(1+tanh(40*(x/v(vdd,vss)-0.5)))}

* set the frequency from band and vtune, 1 V a GHz
bcode code vss v=lvl(v(b0,vss))+2*lvl(v(b1,vss))+4*lvl(v(b2,vss))+8*lvl(v(b3,vss))
bfreq freq vss v=max(f0/(1+bank*v(code,vss))+kvco*(v(vtune,vss)-v0), 0.05*f0)*1e-9

* integrate the phase, 1 V a cycle
* The integrator starts at time zero, so the operating point leaves it at 0.
bphase vss phase i=(time > 0 ? v(freq,vss)*1e-6 : 0)
cphase phase vss 1f
rphase phase vss 1e13

* square up the output
bsquare sq vss v=v(vdd,vss)*0.5*(1+tanh(sin(2*pi*v(phase,vss))*1.0986/(pi*f0*rise)))
rout sq ck 100

* terminate the ring current
rbias vdd ib_ring 10k
.ends crebs_vco_model

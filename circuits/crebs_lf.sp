* crebs loop filter
.subckt crebs_lf vtune vc1 vss
r1 vtune vc1 {6.3k*rscale}
c1 vc1 vss {16p*cscale}
c2 vtune vss {0.63p*cscale}
.ends crebs_lf

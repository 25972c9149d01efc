* CREBS hold divider fit, tap voltages and settling
.include header.spice
.include cells.spice

.param tap=7
.param tfirst=1n
.param tmove=40n
.param tstop=80n
.param tmax=10p
.param redge=100p
.csparam vddv={vdd}
.csparam tstop={tstop}
.csparam tmax={tmax}

vdd vdd 0 {vdd}

* hold high through 1 kOhm, taps stepped 7 to 0 and back for the transient
vhold holds 0 {vdd}
rhold holds hold 1k
vt0 t0s 0 pwl(0 {vdd*(tap-2*floor(tap/2))} {tfirst} {vdd*(tap-2*floor(tap/2))} {tfirst+redge} 0 {tmove} 0 {tmove+redge} {vdd})
rt0 t0s t0 1k
vt1 t1s 0 pwl(0 {vdd*(floor(tap/2)-2*floor(tap/4))} {tfirst} {vdd*(floor(tap/2)-2*floor(tap/4))} {tfirst+redge} 0 {tmove} 0 {tmove+redge} {vdd})
rt1 t1s t1 1k
vt2 t2s 0 pwl(0 {vdd*floor(tap/4)} {tfirst} {vdd*floor(tap/4)} {tfirst+redge} 0 {tmove} 0 {tmove+redge} {vdd})
rt2 t2s t2 1k

* hold divider into the loop filter
xhold vdd 0 hold t0 t1 t2 vtune vc1 crebs_hold
xlf vtune vc1 0 crebs_lf

* Shunt every node with 10 GOhm, because at ff the tap decode found no operating point with 100 GOhm
* or none. Merge breakpoints closer than 10 fs, as in the other fit decks.
.option rshunt=1e10 minbreak=1e-14

.control
* tap voltages, one operating point each
let k = 0
while k < 8
  alterparam tap = $&k
  reset
  op
  let vtap = v(vc1)
  let vtn = v(vtune)
  echo "hold.tap$&k = $&vtap"
  echo "hold.vtune$&k = $&vtn"
  let k = k + 1
end

* settling from tap 7 to tap 0 and back
alterparam tap = 7
reset
tran $&tmax $&tstop 0 $&tmax
let t_end = time[length(time)-1]
echo "t_end = $&t_end"
echo "t_stop = $&tstop"
wrdata hold.txt v(vc1) v(vtune)
.endc
.end

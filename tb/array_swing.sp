* gm_array swing at full code on a coil Q of 4

* supply, and one unit current into a diode matched to a tail unit
vdd vdd 0 {vdd}
ibias vdd nbias 1.75u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* array at full code
xarray vdd 0 coilp coiln nbias vdd vdd vdd vdd vdd vdd gm_array

* coil and pads
lcoil coilp coiln 100u
ccoil coilp coiln 250p
rcoil coilp coiln 2.5k
cpadp coilp 0 3p
cpadn coiln 0 3p

* start the tank from 10 mV differential
.ic v(coilp)={vdd + 0.005} v(coiln)={vdd - 0.005}

.control
tran 20n 18u 0 20n uic
echo "array_swing: transient done, reading the last 6 us"

* swing over two windows of three periods each
let diff = v(coilp) - v(coiln)
meas tran early_high max diff from=12u to=15u
meas tran early_low min diff from=12u to=15u
meas tran late_high max diff from=15u to=18u
meas tran late_low min diff from=15u to=18u
let early_mv = 500 * (early_high - early_low)
let late_mv = 500 * (late_high - late_low)
let drift_pct = 100 * abs(late_mv - early_mv) / late_mv
echo "array_swing: swing $&early_mv mV from 12 to 15 us, $&late_mv mV from 15 to 18 us"

* print the swing only once it has settled within 0.5%
if drift_pct < 0.5
  let swing_mv = late_mv
  print swing_mv
else
  echo "array_swing: the swing moved $&drift_pct % between windows, so it has not settled"
end
.endc
.end

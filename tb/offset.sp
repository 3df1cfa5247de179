* phetank trip of the detector, comparator and bias tree

.include $ROOT/build/kitcells.spice

* supply, enable and the reference current
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 2u

* bias tree, with the squarer's tail diode on ISQ
xbias vdd 0 iref en nbias idet icmp ith isq bias_tree
XMSB isq isq 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* Tank-like drive: the lower coil node stays put while the upper one carries the swing
* The differential peak holds at 300 mV for 20 us, then falls at 2 mV/us to 100 mV, which
* brackets the trip at every corner and crossing.
.param base=1.2
bswing swing 0 v = time < 20u ? 0.3 : max(0.1, 0.3 - 2e3 * (time - 20u))
bcoilp coilp_drive 0 v = {base} + v(swing) * max(sin(6.2832e6 * time), 0)
bcoiln coiln_drive 0 v = {base} + v(swing) * max(-sin(6.2832e6 * time), 0)
rcoilp coilp_drive coilp 1k
rcoiln coiln_drive coiln 1k
cpadp coilp 0 3p
cpadn coiln 0 3p

* detector and comparator as in the core
xdet vdd 0 en coilp coiln idet det ref peak_detector
xcmp vdd 0 en det ref icmp ith comp_raw comparator
xbuf comp_raw 0 0 vdd vdd comp sky130_fd_sc_hd__buf_1

.control
save v(swing) v(det) v(ith) v(comp)
tran 5n 120u 0 10n

* find the trip, then read the comparator input's gain against the swing just above it
* COMP is judged at 0.9 V, within 10% of half the supply at every corner.
let margin = v(det) - v(ith)
meas tran trip_time when v(comp)=0.9 fall=1 from=20u
meas tran trip_swing find v(swing) at=trip_time
let before_trip = trip_time - 6u
let near_trip = trip_time - 1u
meas tran margin_high find margin at=$&before_trip
meas tran swing_high find v(swing) at=$&before_trip
meas tran margin_low find margin at=$&near_trip
meas tran swing_low find v(swing) at=$&near_trip
let gain = (margin_high - margin_low) / (swing_high - swing_low)
let trip_mv = 1e3 * trip_swing
let trip_input_mv = 1e3 * (trip_swing - 0.204) * gain
let detector_gain = gain
print trip_mv trip_input_mv detector_gain
.endc
.end

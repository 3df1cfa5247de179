* phetank detector and comparator trip

.include $ROOT/build/kitcells.spice

* supply, enable and the bias tree's currents
vdd vdd 0 {vdd}
ven en 0 {vdd}
idet vdd idet 0.25u
icmp icmp 0 0.5u
ith vdd ith 0.25u

* Tank-like drive: the lower coil node stays put while the upper one carries the swing
* The differential peak holds at 250 mV for 20 us, then falls at 2 mV/us through the trip.
.param base=1.2
bswing swing 0 v = time < 20u ? 0.25 : max(0.15, 0.25 - 2e3 * (time - 20u))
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
tran 5n 75u 0 10n

* Read the comparator input's gain against the swing while it is still above the trip
let margin = v(det) - v(ith)
meas tran margin_high find margin at=22u
meas tran swing_high find v(swing) at=22u
meas tran margin_low find margin at=27u
meas tran swing_low find v(swing) at=27u
* The offset is read at tt alone, so COMP is judged at half of 1.8 V
meas tran trip_time when v(comp)=0.9 fall=1 from=20u
meas tran trip_swing find v(swing) at=trip_time
let gain = (margin_high - margin_low) / (swing_high - swing_low)
let trip_mv = 1e3 * trip_swing
let trip_input_mv = 1e3 * (trip_swing - 0.212) * gain
let detector_gain = gain
print trip_mv trip_input_mv detector_gain
.endc
.end

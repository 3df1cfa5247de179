* phetank comparator delay, hysteresis, common mode and enable

.include $ROOT/build/kitcells.spice
.param vcm=0.6

* supply, enable and bias currents
* EN is high at time zero for the common-mode sweeps, then low from 0.5 to 1 us and from 60 to 70 us.
vdd vdd 0 {vdd}
vsrc vsrc 0 {vdd}
ven en 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0 1u 0 1.01u {vdd} 60u {vdd} 60.01u 0 70u 0 70.01u {vdd})
ibias ibias 0 pwl(0 0.5u 0.5u 0.5u 0.51u 0 1u 0 1.5u 0.5u 60u 0.5u 60.01u 0 70u 0 70.5u 0.5u)
ith vsrc ith pwl(0 0.25u 0.5u 0.25u 0.51u 0 1u 0 1.5u 0.25u 60u 0.25u 60.01u 0 70u 0 70.5u 0.25u)
vinm inm 0 {vcm}

* INP follows the ITH node plus an overdrive
* steps to 3 mV from 30 mV across at 12 and 24 us, ramps of 1 mV/us cross at 37 and 50 us
einp inp ofs ith 0 1
vofs ofs drive 0
vdrive drive 0 pwl(0 -30m 12u -30m 12.001u 3m 18u 3m 18.001u 30m 24u 30m 24.001u -3m
+ 31u -3m 32u -5m 42u 5m 45u 5m 55u -5m 62u -5m 62.1u 30m 80u 30m)

xdut vdd 0 en inp inm ibias ith out comparator
xbuf out 0 0 vdd vdd comp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
let vsup = @vdd[dc]

* check the input common-mode range at 3 mV of overdrive
echo comparator: common-mode sweeps
alter vofs dc=0.033
dc vinm 0 2 0.01
let out_high = v(out)
alter vofs dc=0.027
dc vinm 0 2 0.01
let works = (dc1.out_high gt 0.9*vsup) * (v(out) lt 0.1*vsup)
let cm_low = works*v(inm) + (1-works)*10
let cm_high = works*v(inm) - (1-works)*10
let cm_min_v = vecmin(cm_low)
let cm_max_v = vecmax(cm_high)
print cm_min_v cm_max_v

* find the static trip point at the bench common mode
dc vofs 0.02 0.04 0.00002
let outmid = v(out) - vsup/2
meas dc trip_static when outmid=0 cross=1
let offset_static_mv = (trip_static - 0.03)*1e3
print offset_static_mv
alter vofs dc=0

* run the enable, steps and ramps
echo comparator: transient
tran 5n 80u
let outmid = v(out) - vsup/2
let overdrive = v(inp) - v(ith)
meas tran startup_out_max_v max v(out) from=1u to=11.9u
meas tran t_step_rise when outmid=0 rise=1 from=11.9u
meas tran t_step_fall when outmid=0 fall=1 from=23.9u
meas tran t_cross_rise when overdrive=0 rise=1 from=31.5u
meas tran t_cross_fall when overdrive=0 fall=1 from=44u
meas tran t_out_rise when outmid=0 rise=1 from=31.5u
meas tran t_out_fall when outmid=0 fall=1 from=44u
meas tran trip_rise find overdrive at=$&t_out_rise
meas tran trip_fall find overdrive at=$&t_out_fall
meas tran supply_low avg i(vdd) from=28u to=30u
meas tran supply_high avg i(vdd) from=21u to=23u
meas tran supply_off avg i(vdd) from=65u to=69.9u
meas tran out_off_v max v(out) from=61u to=69.9u
meas tran out_high_v find v(out) at=23u
meas tran out_low_v find v(out) at=30u
meas tran comp_high_v find v(comp) at=23u
meas tran comp_low_v find v(comp) at=30u
meas tran t_enable_trip when outmid=0 rise=1 from=70u
let delay_step_rise_us = (t_step_rise - 12.001u)*1e6
let delay_step_fall_us = (t_step_fall - 24.001u)*1e6
let delay_rise_us = (t_out_rise - t_cross_rise)*1e6
let delay_fall_us = (t_out_fall - t_cross_fall)*1e6
let hysteresis_mv = (trip_rise - trip_fall)*1e3
let offset_mv = (trip_rise + trip_fall)*500
let supply_low_ua = -1e6*supply_low
let supply_high_ua = -1e6*supply_high
let supply_ua = (supply_low_ua + supply_high_ua + abs(supply_low_ua - supply_high_ua))/2
let off_current_na = -1e9*supply_off
let enable_to_trip_us = (t_enable_trip - 70.01u)*1e6
print delay_rise_us delay_fall_us delay_step_rise_us delay_step_fall_us hysteresis_mv offset_mv
print supply_ua supply_low_ua supply_high_ua off_current_na startup_out_max_v out_off_v enable_to_trip_us
print out_high_v out_low_v comp_high_v comp_low_v
.endc
.end

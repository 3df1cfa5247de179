* peak_detector gain against the coil swing

* supply, enable and the bench currents
* The 0.25 uA into REF stands in for the comparator's threshold current.
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 0.25u
ith vdd ref 0.25u

* drive the coil nodes like the tank
* The lower coil node stays at base while the upper one carries the whole swing. The differential
* peak holds at 190 mV for 20 us and then at 220 mV for 20 us, which DET and REF need to settle.
.param base=1.2
vswing swing 0 pwl(0 0.19 20u 0.19 20.1u 0.22)
bcoilp coilp_drive 0 v = {base} + v(swing) * max(sin(6.2832e6 * time), 0)
bcoiln coiln_drive 0 v = {base} + v(swing) * max(-sin(6.2832e6 * time), 0)
rcoilp coilp_drive coilp 1k
rcoiln coiln_drive coiln 1k
cpadp coilp 0 3p
cpadn coiln 0 3p

* detector alone
xdet vdd 0 en coilp coiln ibias det ref peak_detector

.control
set num_threads=1
save v(swing) v(det) v(ref)
tran 5n 40u 0 10n
echo "detector_gain: transient done"

* average DET - REF over the last two periods of each level, and the two before
let margin = v(det) - v(ref)
meas tran low_early avg margin from=16u to=18u
meas tran low_late avg margin from=18u to=20u
meas tran high_early avg margin from=36u to=38u
meas tran high_late avg margin from=38u to=40u
meas tran swing_low avg v(swing) from=18u to=20u
meas tran swing_high avg v(swing) from=38u to=40u
let det_ref_190_mv = 1e3 * low_late
let det_ref_220_mv = 1e3 * high_late
let step_mv = det_ref_220_mv - det_ref_190_mv
let drift_mv = 1e3 * max(abs(low_late - low_early), abs(high_late - high_early))
echo "detector_gain: DET - REF $&det_ref_190_mv mV at 190 mV, $&det_ref_220_mv mV at 220 mV"

* print the gain only if both levels have settled to within 1% of the step
if drift_mv < 0.01 * abs(step_mv)
  let detector_gain = (high_late - low_late) / (swing_high - swing_low)
  print detector_gain det_ref_190_mv det_ref_220_mv
else
  echo "detector_gain: DET - REF moved $&drift_mv mV between windows, so it has not settled"
end
.endc
.end

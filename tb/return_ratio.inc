* return ratio of a loop from two current injections

* The including deck runs the AC analysis and sets z11 and z21 (voltages at the
* loop's input and output with 1 A into the input), and z12 and z22 (the same
* with 1 A into the output).
.control

* form the two-port and the return ratio
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm = y21 - y12
let loop = gm * (-y12) / (y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* refuse a loop that is not negative feedback at low frequency
let dc_gain_db = db(loop[0])
if real(loop[0]) <= 0
  echo "return ratio: the loop is not negative feedback at the lowest frequency"
  quit 1
end
print dc_gain_db

* refuse a loop that does not cross unity inside the sweep
let last = length(loop_mag) - 1
if loop_mag[0] <= 1 | loop_mag[last] >= 1
  echo "return ratio: the loop gain does not cross unity inside the sweep"
  quit 1
end

* read the crossover
meas ac unity_gain_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=unity_gain_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg
.endc

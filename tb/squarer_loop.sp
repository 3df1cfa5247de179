* phetank clock squarer self-bias loop gain

* The loop is internal to the squarer, so it is not broken. Two identical copies
* of the circuit take a 1 A AC current, one at the inverter input and one at its
* output, which gives the two-port of the loop. The passive part of that two-port
* is reciprocal, so the inverter's transconductance is y21 - y12, and the return
* ratio is that transconductance times the passive transfer impedance.

.include $ROOT/build/kitcells.spice

* supply, reference and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* copy a: inject at the inverter input
ireft_a vdd iref_a 2u
xbias_a vdd 0 iref_a en nbias_a idet_a icmp_a ith_a isq_a bias_tree
xarray_a vdd 0 coilp_a coiln_a nbias_a vdd vdd vdd vdd vdd vdd gm_array
lcoil_a coilp_a coiln_a 100u
rcoil_a coilp_a coiln_a 7.52k
cpadp_a coilp_a 0 3p
cpadn_a coiln_a 0 3p
xsq_a vdd 0 coilp_a coiln_a isq_a clkout_a clock_squarer
xload_a clkout_a 0 0 0 vdd vdd loadq_a sky130_fd_sc_hd__dfxtp_1
vdet_a idet_a 0 0.4
vcmp_a icmp_a 0 1.0
vth_a ith_a 0 0.3
iinj_a 0 xsq_a.n dc 0 ac 1

* copy b: inject at the inverter output
ireft_b vdd iref_b 2u
xbias_b vdd 0 iref_b en nbias_b idet_b icmp_b ith_b isq_b bias_tree
xarray_b vdd 0 coilp_b coiln_b nbias_b vdd vdd vdd vdd vdd vdd gm_array
lcoil_b coilp_b coiln_b 100u
rcoil_b coilp_b coiln_b 7.52k
cpadp_b coilp_b 0 3p
cpadn_b coiln_b 0 3p
xsq_b vdd 0 coilp_b coiln_b isq_b clkout_b clock_squarer
xload_b clkout_b 0 0 0 vdd vdd loadq_b sky130_fd_sc_hd__dfxtp_1
vdet_b idet_b 0 0.4
vcmp_b icmp_b 0 1.0
vth_b ith_b 0 0.3
iinj_b 0 xsq_b.y dc 0 ac 1

.control
op
let trip_v = v(xsq_a.n)
let output_v = v(xsq_a.y)
print trip_v output_v
ac dec 40 100 1g

* form the two-port and the return ratio
let z11 = v(xsq_a.n)
let z21 = v(xsq_a.y)
let z12 = v(xsq_b.n)
let z22 = v(xsq_b.y)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm = y21 - y12
let loop = gm * (-y12) / (y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

* read the crossover
let dc_gain_db = db(loop[0])
print dc_gain_db
meas ac unity_gain_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=unity_gain_hz
let phase_margin_deg = 180 + crossover_phase
print phase_margin_deg
.endc
.end

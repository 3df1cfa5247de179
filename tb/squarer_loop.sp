* phetank clock squarer self-bias loop gain

.include $ROOT/build/kitcells.spice

* squarer on the tank at full code, with its clock load
.subckt squarer_on_tank vdd en
iref vdd iref 2u
xbias vdd 0 iref en nbias idet icmp ith isq bias_tree
vdet idet 0 0.4
vcmp icmp 0 1.0
vth ith 0 0.3
xarray vdd 0 coilp coiln nbias vdd vdd vdd vdd vdd vdd gm_array
lcoil coilp coiln 100u
rcoil coilp coiln 7.52k
cpadp coilp 0 3p
cpadn coiln 0 3p
xsq vdd 0 en coilp coiln isq clkout clock_squarer
xload clkout 0 0 0 vdd vdd loadq sky130_fd_sc_hd__dfxtp_1
.ends

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* The loop lies inside the squarer and is not broken. Two copies of the circuit
* take a 1 A AC current, one at the inverter input N and one at its output Y,
* which gives the loop's two-port. Its passive part is reciprocal, so the
* inverter's transconductance is y21 - y12, and the return ratio is that
* transconductance times the passive transfer impedance.
xa vdd en squarer_on_tank
xb vdd en squarer_on_tank
iinja 0 xa.xsq.n dc 0 ac 1
iinjb 0 xb.xsq.y dc 0 ac 1

.control
op
let trip_v = v(xa.xsq.n)
let output_v = v(xa.xsq.y)
print trip_v output_v
ac dec 40 100 1g

* take the two injections
let z11 = v(xa.xsq.n)
let z21 = v(xa.xsq.y)
let z12 = v(xb.xsq.n)
let z22 = v(xb.xsq.y)
.endc
.include $ROOT/tb/return_ratio.inc
.end

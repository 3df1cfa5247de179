* return ratio of a toy inverting loop

* inverting transconductor, output pole, feedback resistor and input capacitance
.subckt toy n y
g1 y 0 n 0 @GM@
ro y 0 @RO@
co y 0 @CO@
rf y n @RF@
cn n 0 @CN@
cgd n y @CGD@
.ends

xa na ya toy
xb nb yb toy
ia 0 na dc 0 ac 1
ib 0 yb dc 0 ac 1

.control
ac dec 100 1 1g
let z11 = v(na)
let z21 = v(ya)
let z12 = v(nb)
let z22 = v(yb)
.endc
.include @INCLUDE@
.end

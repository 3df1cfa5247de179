* phetank comparator step delay

.include $ROOT/build/kitcells.spice

* supply, enable and bias currents
* EN rises at 0.1 us, and the bias currents follow over 0.5 us as from the bias tree.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.11u {vdd})
ibias ibias 0 pwl(0 0 0.1u 0 0.6u 0.5u)
ith vdd ith pwl(0 0 0.1u 0 0.6u 0.25u)
vinm inm 0 0.6

* INP follows the ITH node plus the drive
* The step comes at 12 us, well after the start-up hold has released OUT.
einp inp drive ith 0 1
vdrive drive 0 pwl(0 -30m 12u -30m 12.001u 3m)

xdut vdd 0 en inp inm ibias ith out comparator
xbuf out 0 0 vdd vdd comp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
echo comparator_delay: transient
tran 5n 20u
let vsup = @vdd[dc]
let outmid = v(out) - vsup/2
meas tran t_out when outmid=0 rise=1 from=12.001u
let delay_us = (t_out - 12.001u)*1e6
print delay_us
.endc
.end

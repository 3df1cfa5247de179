* phetank supply current with EN low

.include $ROOT/build/kitcells.spice
.include $ROOT/spice/phetank_core.spice

* supply, reference and clock load
vdd vdd 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg
xload clkout 0 0 0 vdd vdd loadq sky130_fd_sc_hd__dfxtp_1

* EN high from 0.1 us to 30 us, with the FSM's reset code of 63 throughout
ven en_drive 0 pwl(0 0 100n 0 105n {vdd} 30u {vdd} 30.005u 0)
ren en_drive en 1k
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}

* coil and pads, started from 10 mV differential
lcoil coilp coiln 100u
ccoil coilp coiln 250p
rcoil coilp coiln 7.52k
cpadp coilp 0 3p
cpadn coiln 0 3p
xcore vdd 0 coilp coiln iref en code0 code1 code2 code3 code4 code5 comp clkout phetank_core
.ic v(coilp)={vdd + 0.005} v(coiln)={vdd - 0.005}

.control
save i(vdd) v(vdd) v(comp) v(coilp) v(coiln) v(iref)
tran 5n 52u 0 10n uic

* Take the macro's current 20 us after EN falls, without the 2 uA of IREF
meas tran supply_on avg i(vdd) from=28u to=29u
meas tran supply_off avg i(vdd) from=50u to=51u
meas tran comp_off max v(comp) from=50u to=51u
let drop = v(vdd) - v(iref)
meas tran shunt_drop avg drop from=50u to=51u
let enabled_current_ua = -1e6 * supply_on
let disabled_current_ua = -1e6 * supply_off - 2 - 1e6 * shunt_drop / 100e6
let comp_disabled_v = comp_off
print enabled_current_ua disabled_current_ua comp_disabled_v
.endc
.end

# Disabled macro drew 2.7 uA

With the cascoded bias tree in place, `tb/disabled.sp` read 2.76 uA at tt, 1.63 uA at ss and 4.12 uA at
ff 20 us after EN fell, IREF not counted (`signoff sim tb/design.toml disabled`, schematic, on the working tree before commit e23d126). A copy of the
deck with one supply a block put 2.74 uA of it in the detector.

Cause: EN low pulled ITH to VSS. ITH reaches REF through the comparator's threshold resistor (286 kOhm),
so REF's follower, whose gate sits on the tank near VDD, fed 0.79 V across that resistor into the switch.

Fix: no switch on ITH. REF drives it through the resistor, so it is not left floating. The disabled
current fell to 0.04 uA at tt, 0.01 uA at ss and 0.33 uA at ff in the same deck. Row disabled_current
holds it, and the planted fault `tests/faults/ith_pulled_down.patch` puts the switch back.

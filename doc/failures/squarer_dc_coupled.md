# Clock lost at the fast corner with a DC-coupled squarer

In `signoff run signoff/phetank.toml` of the first cut (schematic), the squarer fed an lvt NMOS pair with
a 1/1 PMOS mirror straight into two inverters. At ff with a Q of 12, CLKOUT sat at the supply for the
last 20 us of every run, and at ff with a Q of 4 it had fewer than 20 periods.

Cause: probe decks of that run showed that the tank's common mode follows the array's PMOS VSG, about
0.87 V at ss, 1.29 V at tt and 1.70 V at ff. At ff the mirror's diode sat below the pair's source, so the
pair had about 10 mV across it and its output parked near the first inverter's threshold, which moves
with process.

Fix: the squarer now uses a standard-VT pair with a wide mirror, so both the pair and its tail stay in
saturation over that range, and it AC couples the pair's output into an inverter that is biased at its
own threshold through RF. The pair's level and offset no longer reach the inverter.

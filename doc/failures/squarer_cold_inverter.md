# Double clock edges at the slow, cold corner

With standard-VT NMOS in the self-biased inverter and its replica, a schematic run of the core with its
code held (15, then 8, then 15) showed that the clock at ss, -40 C, 1.62 V had extra edges 0.25 to 0.7 us apart
while the swing was between about 110 and 180 mV at a Q of 12.

Cause: at that corner the PMOS, the NMOS and the footer need nearly the whole supply, so the inverter had
almost no gain. Y moved only 0.1 V and the replica crossed its threshold slowly, with ripple on top.

Fix: the inverter and its replica use nfet_01v8_lvt. In `signoff sim signoff/phetank.toml squarer_loop
--corner ss` of the committed schematic their threshold is 0.54 V and the loop gain 45 dB.

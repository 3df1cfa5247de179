# Circuit faults that patched only a schematic

Once the bias tree and the peak detector were simulated from their layouts, the planted faults
`ith_pulled_down.patch` and `ref_bleed_short.patch` still patched only the xschem schematic. Applied to a
copy, the first no longer applied at all, because its switch took the name MEN6 that the threshold
master's EN switch now has, and with that fixed the extracted layout lost its LVS match against the
patched schematic ("nfet_01v8: 22 in the layout, 23 in the schematic"), so the fault would have been
caught by LVS rather than by the row it is planted for.

Cause: a circuit slip in a drawn block is a slip in both of its views, and the patches had been written
before the layouts existed.

Fix: each circuit fault patches the schematic and the layout script alike (the switch is MEN8 and is
placed in the switch row, the REF bleed is four units in both), and its build step is
`make netlists layout`. Each patched copy was checked with `signoff extract` to match before it went into
`signoff/phetank.toml`.

# Offset deck measured nothing

The first `make offset` gave no value in any of its 30 samples: ngspice refused the COMP threshold of the
`when` measure, `{vdd / 2}`, inside the deck's control block.

Cause: the deck's parameter braces are not read inside `.control`, so the measure had no threshold and
every figure built on it failed. signoff voided each run, as it should.

Fix: the deck is read at tt alone, so it measures COMP at 0.9 V, with a comment saying why.

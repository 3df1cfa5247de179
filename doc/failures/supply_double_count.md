# Reference current counted twice

`supply_current_ua` added the bench's IREF and its shunt current to the average of i(vdd). Both are fed
from the bench's VDD source, so i(vdd) already held them, and the figure read 2 uA high in every run up
to and including the `.ci/run` of commit 50c98ac (36.8 uA at tt with a Q of 12).

Cause: the measurement treated IREF as if a source of its own fed it, which the bench never did.

Fix: `supply_current_ua` is the average of i(vdd) alone.

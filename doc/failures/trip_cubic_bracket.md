# Trip solve failed with a shifted offset

`model/trip_window.py` stopped with "f(a) and f(b) must have different signs" at the fast hot crossing
when it moved a code's trip by 3 sigma (build/window runs of commit db47053).

Cause: the trip is found on a cubic fitted through the detector's margins, between the two levels whose
measured margins bracket the offset. Near a level where the margin is almost exactly the offset, the
fitted cubic can sit on one side of it across the whole bracket, so the root finder had no sign change.

Fix: where the cubic does not cross inside the bracket, the trip is taken on the straight line through the
bracket's two points. A test holds a case where the cubic misses. Every nominal trip of the model bench is
unchanged, because there the cubic crosses.

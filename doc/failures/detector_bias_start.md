# Detector bleeds slow to start

With the first cut's detector, the first COMP rise that held for 5 us came 68.0 us after EN at ss with a
Q of 4. A probe of the whole circuit at that corner (schematic, inner nodes saved, on the working tree before commit e23d126) showed HOLD, DET and
REF falling at only 0.03 V/us for 40 us after the tank's common mode had dropped, while the swing had
settled by 12 us. Raising the bleeds fourfold alone made it worse, because REF rose to 1.57 V before
falling.

Cause: the detector's bias node carried the gates of every bleed, 1.33 pF a unit of 8/20, and only the
0.25 uA of IDET charged it. It took 20 to 40 us to reach its VGS, so the bleeds were nearly off while the
common mode fell, and REF's threshold current, which arrived at once, charged REF up.

Fix: bleed units of 4/10, four of them on HOLD and six on REF (0.5 uA net on each, 0.14 V/us), and a
3.2 pF MIM from a delayed EN that lifts the bias node to about its VGS as the bias tree lets go of it.
The bias node now settles within 2 us of EN, and the held trip came 12.4 us after EN in the same probe.

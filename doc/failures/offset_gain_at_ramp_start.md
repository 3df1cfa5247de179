# Detector gain read while DET was still turning

The offset deck converted each sample's trip to the comparator input with a gain of 0.231, read between
22 and 27 us, right after its drive had started to fall. The settled slope of DET less REF is 0.25 to
0.34 at 190 to 220 mV (`tb/detector_gain.sp` on the extracted detector with its first 4/20 followers), and 0.28 just above the trip on the
same ramp at tt (`signoff sim tb/design.toml offset --corner tt --samples 0`, schematic).

Cause: for the first few microseconds of the ramp DET had not yet begun to track the falling peak at the
ramp's rate, so the margin moved less than it does once the detector follows. The input-referred offset
came out 20% low.

Fix: the deck finds the trip first, then reads the gain between 6 us and 1 us before it, where DET
follows the ramp. The same 30 samples at tt then read 1.86 mV of sigma at the input in place of 1.56 mV,
over the 1.667 mV that 5 mV at 3 sigma allows, which led to the larger followers and comparator pair.

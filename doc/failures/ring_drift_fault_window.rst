Ring drift bench could not read a ring without its PTAT share
=============================================================

The planted fault that takes the PTAT share out of the ring's control
current (tests/faults/ring_ptat_share_missing.patch) went uncaught at slow
in a clean-clone CI run: the ring_drift bench printed no figure, and ngspice
stopped on "argument out of range for divide".

Cause: the bench sized each run from a band 0 floor of 1.3 GHz. Without the
PTAT share the ring's band 0 at slow runs at 1.251 GHz at -40 C and
1.025 GHz at 125 C, so the fourth rise after the 1 ns settling time fell
beyond the end of the hot run, the measurement found no crossing, and the
bench left the drift unread. A design that drifts that far is the case the
row exists for.

Fix: band 0's floor is 1.0 GHz. The design's band 0 runs at about 1.7 GHz
at slow and 2.3 GHz at fast, so only the two band 0 runs grow, by about
1 ns each. With the fault, ``signoff sim signoff/isarclk.toml ring_drift
--corner slow`` on a patched copy now reads 18.0% in band 0 and 10.4% in
band 7 and prints ring_drift 22.0% against 7%; the unpatched tree still
reads 2.54% at slow (schematic of the other blocks, extracted ring stage).

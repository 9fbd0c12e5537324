Ring read about 1% low from an operating point
==============================================

Holding the ring's thermal nodes at heated values in the operating point
did not bring a start close to the settled ring: 30 ns later it ran 0.6%
(band 7, 0.85 V) to 1.4% (band 0, 0.35 V) faster at tt. vlat starts at its
DC value, about 6 mV above its average in the running ring, and the latch
pair's temperature starts from the heating run's codes. Both settle in
about 5 ns. The ratio falls with vctrl and hardly with the band, so the
block bench measures it at both ends of vctrl in the nearest band and
scales the table by a ratio linear in vctrl. The remaining error is about
0.25% at band 0 and 0.15% at band 7.

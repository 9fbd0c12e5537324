Whole-loop lock error set by the filter's charge at release
============================================================

In the three extracted-stage runs of the loop bench the phase error after
release swung far past zero (from a 447 ps lag to -367 ps by cycle 33, and
from a 653 ps lead to 232 ps over cycles 24 to 33), although the ring ran
within 0.03% of 3.6 GHz at release.

Cause
-----

The error follows the charge on C1 rather than the pump or the PFD. We fitted
a charge-pump loop with the filter's own R1, C1 and C2, one pump pulse an
edge for the measured error, and a ring of constant gain to the first 60
edges of the band-6-preset run (errors and the 1 ns step included). It fits
with an rms error of 27 to 35 ps when C1 starts 6 to 10 mV above vctrl, with a
gain product Kvco Icp near the design value (2.0 to 3.0 GHz/V with 25 to
34 uA). With C1 at vctrl the same fit gives 90 to 115 ps over cycles 24 to 33
for a 600 ps lead and 75 to 90 ps for a 500 ps lag. The pump and PFD stay in their small-signal
range: the error falls at the rate the fitted loop predicts from the first
edge, and the step that follows at cycle 34 has the same shape.

Two things leave C1 high at release:

* The bench charged both filter nodes by .ic to vpreset (0.6 V), while the
  preset holds vctrl at 0.5943 V at tt. C1 only follows vctrl through R1, and
  R1 C1 is 260 ns against the 140 ns of preset in the bench. The logic's own
  preset lasts 1.5 us, six time constants.
* During power-up vctrl rises to about 0.61 V for some 40 ns before the
  preset pulls it down, and C1 keeps part of that (0.5967 V at 60 ns in the
  run below, with the .ic at 0.5943 V).

The release itself takes 3.4 mV off vctrl within a nanosecond and leaves C1
where it was, which adds to the offset.

The fitted loop also shows how sensitive the lock error is: about 50 ps a
millivolt of C1 against the voltage at which the ring runs at 3.6 GHz, for a
600 ps lead.

Fix
---

The loop bench now starts both filter nodes at the voltage that the preset
holds at tt (``vhold``, 0.5943 V), presets the codes from power-up (band 5,
trim 63, as the bench's own search had set them in every extracted-stage
run), and counts the ring after the preset has settled. A run with the count
at 100 to 107 ns (``build/dev/logic_short``) showed that the preset had not
settled by then: vctrl was still 1.5 mV low, C1 3.8 mV above it and the ring
at 3.546 GHz, rising about 0.2% each 5 ns. The count now ends at 150 ns.

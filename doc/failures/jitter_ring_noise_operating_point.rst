Ring noise bias points without an operating point
=================================================

The opened ring of the noise deck first kept the I/Q divider and its buffers on outp and outn.
With the last stage's inputs held away from balance, the divider's master-slave latches see a
static clock and the operating point failed at every point but the balanced one. The divider is
now left out of the noise deck, so its clock input's base noise is not counted.

At slow one of the eight bias points still found no operating point with the band and trim
codes driven straight from sources. The codes now come through 1 kohm as in the transient, and
a point that still fails is taken again once with the two inputs 10 mV closer together. The
bench prints how many points were (node_points_nudged). A failed point makes no plot, so the
points after it in the same run are taken again too.

Ring noise bias points without an operating point
=================================================

The opened ring of the noise deck first kept the I/Q divider and its buffers on outp and outn.
With the last stage's inputs held away from balance, the divider's master-slave latches see a
static clock and the operating point failed at every point but the balanced one. The divider is
now left out of the noise deck, so its clock input's base noise is not counted.

With the band and trim codes driven straight from sources, the points away from balance found
no operating point at tt either. The codes now come through 1 kohm as in the transient.

The bias points first ran one after another in one deck, each reading its plot by number. At
slow and fast a point found no operating point and made no plot, and the next point's wrdata
then wrote the previous point's spectrum again under its own name. There was one pair of equal
files at slow and two at fast, so the ring's term of those runs rests on seven and six points
(doc/jitter.rst). Each point is now a run of its own, with no other noise plot in it, so a
failed point writes nothing. It is taken again once with the two inputs 10 mV closer together,
and the bench prints how many points were (node_points_nudged).

Not fixed: at slow, point 1 (inputs 2.347 and 2.012 V) finds no operating point in a run of its
own, nudged or not, and neither a balanced operating point first nor seven steps of the inputs
from balance to the point helped in hand runs of that deck. The bench fails there, so slow has
no figures from the bench in the tree.

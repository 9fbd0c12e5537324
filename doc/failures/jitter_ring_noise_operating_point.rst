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
then wrote the previous point's spectrum again under its own name (two equal files at each of
those corners, so their first figures were wrong and are not used). Each point is now a run of
its own, with no other noise plot in it, so a failed point writes nothing. It is taken again
once with the two inputs 10 mV closer together, and the bench prints how many points were
(node_points_nudged).

Second ring temperature at the far end of the range
===================================================

The ring's temperature coefficient was first taken 20 K from the corner.
To span more of the model's -40 to 125 C ramp, the second run was moved to
the far end of the range. At slow that is ss devices at -40 C, and the
ring deck's operating point failed there (transient op failed in the bias
block), so the model bench stopped. The second run now goes to 27 C from
a corner at either end and to 125 C from tt, which stays on the corners'
own side of the crossings.

The operating point at slow and -40 C was later traced to the latch pairs' held thermal nodes
(failure note "Ring operating point at slow and -40 C"), and the runs now go to the ends of
the ramp.

KLU operating points at the slow corner
=======================================

The block measurement stopped at slow (ss, 125 C). With the ring's HBT
thermal nodes held by ``.ic``, the transient operating point of some points
converged and then gave NaN at the first time point, or failed outright
after gmin and source stepping, always reported at the bias core's
``xbias.xq1a``. The failed points left stale frequencies, so the table was
not monotonic in vctrl. A 20 ps transient at each of 120 points (8 bands, 5
control voltages, trim 0, 32 and 63) failed at 14 points with KLU, at 8 with
KLU and gmin 1e-13, and at none with ngspice's default sparse solver. A
nodeset for the bias core and a 1 pS shunt on every node did not cure it.
``benches/blocks_ring.sp`` now uses the sparse solver, which costs about a
third more CPU time on this deck.

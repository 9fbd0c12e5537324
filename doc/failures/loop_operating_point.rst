Whole IP has no reliable DC operating point
===========================================

The operating point of the whole IP failed at every step (gmin, source
stepping, transient) even with the bias nodes and the divider chain's nodes
pinned, and a ring-only preset run with ramped supplies had not settled in
15 ns. The loop bench therefore powers the whole IP up from zero supplies in
preset, measures the ring in the loop after the bias block has settled, sets
band and trim from that measurement, aligns the reference and then releases
the loop, all in one run.

A second attempt with the supplies and every logic pin at their final
levels, vctrl and the filter node set to the preset by .nodeset, a 1 Tohm
shunt on every node (rshunt), 20 gmin and 20 source steps also failed. The
matrix went singular at the clock node of a kit flip-flop in the PFD's wide
logic in every stepping method, and the transient operating point stopped
with a time step too small. NaN stood on the divider chain and the fb/4
divider. Power-up from zero supplies stays the only start that works.

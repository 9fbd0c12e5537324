Whole IP has no reliable DC operating point
===========================================

The operating point of the whole IP failed at every step (gmin, source
stepping, transient) even with the bias nodes and the divider chain's nodes
pinned, and a ring-only preset run with ramped supplies had not settled in
15 ns. The loop bench therefore powers the whole IP up from zero supplies in
preset, measures the ring in the loop after the bias block has settled, sets
band and trim from that measurement, aligns the reference and then releases
the loop, all in one run.

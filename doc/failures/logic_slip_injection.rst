Dropped feedback edge hid the slip from the lock detector
=========================================================

The first slip case of the logic bench dropped one fb edge in lock. The
tri-state PFD paired the next fb edge with the next reference edge, so the
loop saw one up pulse of a whole period and a single wide cycle, and the
detector (loss at two wide cycles in eight) kept lock. A slip in a running
loop walks the phase through a whole reference period instead. The case now
holds the ring 5% fast for 140 ns, wide is set for three cycles and lock is
dropped within 30 ns.

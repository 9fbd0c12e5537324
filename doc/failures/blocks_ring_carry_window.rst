Nearest band's 0.6 V entry read over the carry window
=====================================================

The block ring pass took trim codes 31 and 32 in the nearest band over a
window twice as long as the table's, for a carry step that no bench or
model reads. Code 32 at 0.6 V is the table's own point, and the table kept
the later of the two, so the nearest band's 0.6 V entry was read over the
longer window, where the ring has settled further. The settling ratio,
which is measured over the table's window, then raised that entry too far:
0.099% at tt and 0.193% at fast against the same point read over the
table's window (block measurement, every band, schematic). The temperature
coefficient is taken against the same entry and moved with it. The carry
points are dropped, so every table entry is read over the same window.

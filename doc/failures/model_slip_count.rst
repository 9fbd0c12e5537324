Model counted slips when the phase error crossed zero
=====================================================

The first slip count took the fb edges between two reference edges. In lock
the error settles through zero, and an fb edge that falls 1 ps before one
reference edge and 1 ps after the next leaves one interval empty and the
next with two edges. Each crossing counted as a slip, and a locked run at
n = 12 reported two. The model and benches/modelsim.py now count the fb
edges within half a reference period of each reference edge, which changes
only when the error passes half a period.

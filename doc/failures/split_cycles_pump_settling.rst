Ten-cycle run released before the pump had settled
==================================================

At slow (ss, 1.14 V, vcc 2.375 V, 125 C) the split bench's ten cycles on
transistors began with fb lagging by 231 ps, and the error fell to 136 ps,
yet the filter took a net -54.6 fC, so cycles_sign read 0.

The measurement was right. The charge is C1 times the change of the filter
node plus C2 times the change of vctrl, from 3 ns after the first reference
edge to 3 ns after the eleventh, which holds the pump pulses of ten edges.
Positive charge raises vctrl and the ring's frequency, which is the right
answer to a lagging fb. A rerun of the same deck with the PFD and pump
nodes saved showed every up pulse about 300 ps longer than its dn pulse,
as the lag asks, while the filter lost 10 fC in each of the first four
cycles and gained 1.3 fC in the last.

The start was not in lock. The whole IP powers up from zero supplies, and
the run read its band at 80 ns and released the pump at 120 ns, as the
whole loop does. The bias block's pump current arrives only after about
80 ns, and the pump's replica amplifier then has to pull vbp from vdd down
to its working level through 3 pF. At release vbp stood at 1.01 V against
0.70 V settled, so the up source carried a small part of its current and
the dn pulses won. The ring was still settling as well. It was trimmed
from a count at 86 ns and ran 0.9% fast at release. Its fb period grew
from 6.52 ns at 91 ns to 6.66 ns at the end of the ten cycles, against the
reference's 6.67 ns, and that is what made the error fall. Less than a
seventh of that change came from the 5 mV that vctrl lost. The dump node stood 90 mV below vctrl.

A run of the bias block, pump and filter alone from power-up puts the
settling of vbp within 3 mV, with the dump node within 9 mV of vctrl, at
317 ns at slow, 246 ns at tt and 182 ns at fast. In the product the pump
is enabled only after the bias, preset and band search, some microseconds
after power-up, so the circuit keeps its design. The ten-cycle run now
reads its band at 290 ns and keeps the whole loop's spacing for trim and
alignment, so it releases after about 330 ns.

In the split bench at slow with this schedule (schematic), the pump's
charge follows the lag from the first cycle, 8.7 fC falling to 4.2 fC, and
the ten cycles deliver +65.7 fC while the error falls from 242 to 83 ps, so
cycles_sign reads 1. The ring still runs fast during the ten cycles, its fb
period 6.65 ns against 6.67 ns, because the trim change at 306 ns takes
about 40 ns to settle at slow and the count that places the reference reads
it 6 ns after the change. The wait costs CPU time. The ten-cycle run took
1,768 CPU seconds, 1,453 of them before release, against 962 and 560 before.

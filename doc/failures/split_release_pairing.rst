PFD pairing at release in the model
===================================

The split bench's settling run holds the reference low through the preset,
so the PFD's dn flop is left set by the feedback edges. The first
reference edge then sets up and both flops reset at once. On transistors
the next feedback edge, 584 ps later at tt, arrived while the reset was
still held and was lost, so the edges paired normally. The model released
its flops 2 x 237 ps after they were both set, kept that feedback edge and
paired every reference edge with the feedback edge before it. Its vctrl
fell from 0.60 to 0.50 V, it slipped once, and its error had not settled at
the step, so the comparison failed. The model run also ended 20 cycles
after the step, the whole-loop bench's setting, while the settling run went
on for 84.

The block measurement now saves the PFD's internal reset and measures how
long after the up pulse starts the reset lets go (613 ps at tt), and the
model holds its flops for that time. The model then follows the settling
run through release without a slip and agrees within 1.3% on the overshoot
and 2.7% on the settling time at tt. The settling run's reference also
starts two cycles before release, as a free-running reference does, and
the model runs for as many cycles after the step as the transistor run.

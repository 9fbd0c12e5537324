Lock detector read wide without a synchroniser
==============================================

The lock detector sampled the PFD's wide output directly, on the falling edge of ctl_clk into
one flop and on the rising edge straight into its counters. wide comes from a kit flop clocked
by the reference or by fb, each delayed by three dlygate4sd3_1, so while the loop acquires it
changes at any phase of ctl_clk. The flow's timing only covers it in lock, where it follows the
reference by 0.3 to 3.2 ns.

Cause
-----

A crossing from the fb domain into ctl_clk with no synchroniser, where one sample feeds several
flops (the clean counter and the wide history), so a metastable sample could reach them as
different values.

Fix
---

wide passes two flops on each edge of ctl_clk before the detector reads it, and the detector
takes the pair sampled three and four reference cycles back (rtl/lock_det.sv). Lock and loss
of lock come two ctl_clk cycles later than before. The logic bench (40 cases), the reset test,
the model bench's lock_time and the flow bench were run after the change (clean-clone CI run of
a409c05). No case drives wide at a random phase.

Flow's ctl_clk defined on the port buffer
=========================================

The first flow run defined ``ctl_clk`` on the driver of the net named
``ctl_clk``. Placement had put a buffer on the ``ctl_clk`` output port, so
the net of that name was the port's, and the generated clock landed on the
buffer's output. The 185 registers of the domain were then on no clock: the
flow built no tree for them, buffered the net as data, and reported a setup
slack of 1.53 ns that timed none of their paths. The SDC now finds the toggle
flop as the one register on ``ref_clk`` and defines ``ctl_clk`` on its Q pin,
and stops if it finds any other number of registers there.

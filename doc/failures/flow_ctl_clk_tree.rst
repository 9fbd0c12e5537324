No clock tree for ctl_clk
=========================

With ``ctl_clk`` on the toggle flop's Q pin, the tree builder still skipped
the domain with CTS-0105: it took the buffer that placement puts on the
``ctl_clk`` output port for a tree already built. The clock then reached its
185 registers through the data buffers of ``repair_design``, and the hold
repair after the tree started from -4.1 ns on the ``wide`` paths. A hook
before the tree (``flow/pre_cts.tcl``) now removes that port buffer, so the
port hangs on the root of the tree. The tree then has 48 buffers, and hold is
met at both corners (doc/logic_flow.rst).

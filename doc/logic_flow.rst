Logic through the stock flow
============================

The control logic ``isarclk_ctrl`` is taken from RTL to a routed layout by the
machine's OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2 platform, at 75 MHz,
with the kit's own slow and fast Liberty. ``flow/run`` calls the flow's
Makefile in ``$FLOW_HOME`` with ``flow/config.mk`` as the design configuration.
Every file the flow writes lands in ``build/flow`` (``make flow``), or in the
run's own folder under ``build/signoff`` when the flow bench runs it. Nothing
is written to ``$FLOW_HOME``, and no file of ORFS is copied into the project.

The RTL is every ``rtl/*.sv``, read by Yosys with its built-in slang frontend.
The testbenches in ``rtl/tb`` are left out.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - The flow repairs every corner it loads, not only the typical one.
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - the PDK's ``sg13g2_stdcell_slow_1p08V_125C`` and ``_fast_1p32V_m40C``
     - The kit's own views; the platform's copies are an older revision.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40%, 0.60
     - A small block with room for the hold buffers.
   * - ``CTS_CLUSTER_SIZE``
     - 8
     - The Liberty's fanout limit of 8 holds on the clock nets too.
   * - ``CTS_BUF_DISTANCE``
     - 100 um
     - Buffers along the root, so the root meets the same fanout and slew limits.
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``: 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - The platform's pitches miss the cells' pin grid.
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``: layer adjustment 0.3
     - With the tracks above, detailed routing takes about a third of the time.
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - Fill without decap cells, as ``signoff help closing`` advises for this kit.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - After the tree is built, the SDC is read again with ``::clock_tree_built``
       set, so clocks are propagated and the host-port budgets count from the
       clock's mean arrival; repair and detailed placement follow.
   * - ``PRE_CTS_TCL``
     - ``flow/pre_cts.tcl``
     - Removes the buffer that placement puts on the ``ctl_clk`` output port.
       The tree builder takes it for a tree already built and otherwise skips
       the whole ``ctl_clk`` domain (CTS-0105).
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold is repaired to 100 ps, so routing and extraction can take some back.
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/corner_slack.tcl``
     - The flow's own figures are the worst of both corners. This report writes
       the worst setup and hold path of each corner apart, in the same session.
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 13333
     - Synthesis targets ``ctl_clk``, not the reference.

The flow's ``make lvs`` fails as installed and is not used. The flow's KLayout
DRC was not run either.

Constraints
-----------

The constraints are in ``flow/isarclk_ctrl.sdc``. The ports meet the analog
blocks and the host as follows.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - What it stands for
   * - ``ref_clk``
     - clock, 6.667 ns
     - The 150 MHz reference.
   * - ``ctl_clk`` (toggle flop's Q)
     - generated clock, reference divided by two, 13.333 ns
     - The logic's own clock, exported to the host.
   * - ``fb4``
     - clock, 10 ns
     - fb/4 from the TSPC divider: 37.5 MHz in lock, up to 88 MHz in band 7 at
       fast with n = 8 during the band search.
   * - ``addr``, ``wdata``, ``we``
     - input 0.3 to 5.0 ns from the mean ``ctl_clk`` arrival
     - The host registers the port on the exported ``ctl_clk``.
   * - ``rdata``, ``lock``
     - output 0 to 5.0 ns from the mean ``ctl_clk`` arrival
     - Read by the host on the same clock.
   * - ``bias_en``, ``pre``, ``cp_en``, ``icode``, ``band``, ``trim``
     - output 0 to 4.0 ns on ``ctl_clk``
     - Static levels into the analog blocks; 4 ns stands for the route across
       the IP and the level shifters.
   * - ``p1p2``
     - output 0 to 7.5 ns on ``fb4``
     - The chain's retiming flops read the word at every fb edge, so it must
       settle within a quarter of the fb4 period.
   * - ``wide``
     - input 0.3 to 3.2 ns on ``ref_clk``
     - The PFD's wide flops are clocked through three ``dlygate4sd3_1`` (0.7 ns
       fast to 2.0 ns slow) by the reference and by fb, which stays within
       0.5 ns of the reference in lock.
   * - ``rst_n``, ``hi``, ``lo``
     - 3 ns maximum delay, no hold check
     - Asynchronous, each into a two-flop synchroniser.

The crossings between ``fb4`` and ``ctl_clk`` (the Gray count, the word and its
handshake) are bounded to 5 ns, half the shortest fb4 period, with no hold
check. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. On-chip
variation is a 5% derate, early and late, on cells and nets
(``set_timing_derate``). Inputs are driven by ``sg13g2_buf_2`` and outputs
load 10 fF.

The window above holds in lock. While the loop acquires, fb can be anywhere
against the reference and ``wide`` is then asynchronous to ``ctl_clk``, so the
lock detector takes it through two flops on each edge of ``ctl_clk``. The
window then only times the first flop of each pair.

Cell count and area
-------------------

.. list-table::
   :header-rows: 1

   * - Stage
     - Cells
     - Area
   * - Yosys ``synth -flatten``, mapped to the typical Liberty (``stat``)
     - 1,041, of which 214 flip-flops
     - 18,361 um2
   * - ORFS synthesis
     - 1,342
     - 21,561 um2
   * - Routed, without fill
     - 1,515, with 48 clock buffers
     - 23,974 um2

The counts above are of the flow run below. The first design run, before the
lock detector's synchronisers, had 1,439 cells (214 flip-flops, 1,017 logic
cells, 48 clock buffers, 8 clock inverters and 152 buffers of the timing
repair) in 23,248 um2. The die is 267.2 um square, with a core of 53,458 um2.

Run and figures
---------------

The figures come from the flow bench, run as
``signoff sim -j 1 signoff/isarclk.toml flow`` on the tree with the lock
detector's synchronisers, with one core (``NUM_CORES=1``, one OpenROAD thread). The slack is from
OpenSTA on the routed layout, with one OpenRCX extraction by the platform's
rules for both Liberty corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Worst
   * - Detailed route violations
     -
     -
     - 0
   * - Setup slack
     - 1.569 ns
     - 1.993 ns
     - 1.569 ns
   * - Hold slack
     - 0.325 ns
     - 0.106 ns
     - 0.106 ns
   * - Derate applied (``6_final.sdc``)
     -
     -
     - 5%

The worst setup path runs from the P1/P2 decoder's word register to the
``p1p2[5]`` port on ``fb4`` at slow, and the worst hold path from ``rdata[0]``
to its port at fast. Before the synchronisers the setup path ran from
``wide`` into the lock detector's clean counter, with 0.512 ns of slack.

The run took 5 min 51 s of wall time and 290 CPU seconds beside seven
simulations. The first design run took 4 min 1 s and 240.6 CPU seconds, 163 s
of it in detailed routing, and a second run of that tree with an empty HOME
gave the same figures to the last digit. The bench's limit is 20 minutes.

How the bench reads the figures
-------------------------------

``benches/flow.py`` runs ``flow/run`` and then reads, from the run's own
files:

* ``route_violations``: ``detailedroute__route__drc_errors`` in the route
  stage's metrics, which must equal the violations listed in
  ``5_route_drc.rpt``.
* ``setup_slack_ns``, ``hold_slack_ns``: the worst slack of each corner's paths
  in ``6_corner_slack.rpt``, and the worse of slow and fast. The result must
  agree within 1 ps with the flow's own worst slack in its final metrics.
* ``derate_pct``: the smallest ``set_timing_derate`` in the flow's final SDC.
  Early and late must each cover cell and net delays on data and clock paths.

A report that is missing, or a line it cannot read, stops the bench with an
error and no figure. The readers are tested in ``tests/test_flow.py``.

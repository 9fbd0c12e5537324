Power-up of the ten cycles at a coarse step limit
=================================================

The ten cycles on transistors spent about 1,200 of their 1,500 CPU seconds
in the power-up from zero supplies, all of it at the 5.5 ps step limit that
the ring needs. ngspice keeps one step limit for the whole transient, so we
moved the power-up into an ngspice run of its own that ends at a hand-over
time. Its last point is handed to the next run as one ``.ic`` line a node.
Without uic, every node is held at that voltage for the operating point, and
only the devices' internal nodes are solved.

Step limit of the power-up
--------------------------

The attempts at tt (schematic, hand runs of the split bench's decks) were:

.. list-table::
   :header-rows: 1

   * - Power-up run
     - Result
     - CPU s
   * - 50 ps, ring running
     - Timestep too small at 21.7 ns in the dummy divider (``xqcn``), with a
       NaN HBT temperature
     - 41.6
   * - 20 ps, ring running
     - the same at 41.9 ns
     - 106.5
   * - 100 ps, ring held by 1 ohm across ``ring_p`` and ``ring_n``
     - the same at 23.9 ns, as the bias start-up releases
     - not kept
   * - 100 ps, ring held, Gear integration
     - the same at 30.2 ns
     - 25.3
   * - 100 ps, ring held, 1 Tohm shunt on every node
     - the same at 23.9 ns, at the bias core's ``xq1a``
     - 17.5
   * - 20 ps to 60 ns, then 100 ps from a hand-over
     - the first part ran (70.1 CPU s), the second stopped 1.8 ns after its
       start at ``xqcn``
     - 101.1
   * - 20 ps to 260 ns, ring held
     - ran, 13,015 accepted points
     - 315.1

A step limit coarser than about 20 ps fails whether the ring runs or not, so
the power-up runs at 20 ps with the ring held.

Second resume after the hand-over
---------------------------------

The first cycles run from the hand-over kept the control of the old single
run, which stops at t_trim and at t_refine and resumes after each. It ran
the trim (code 20, ring at 3.621 GHz after it), but the second resume
stopped at once with a time step too small at ``xcore.xmmd.xcell0.xqc2``,
after 274 CPU s. The same happened with the sparse solver, with both stops
10 ns later, and with the reference and enable changes left out of the
second stop, so the stop itself is the trigger. The first stop reports
"Too many iterations without convergence" in the old single run as well,
and there the second resume goes on. We did not find the cause.

The cycles now run as two ngspice runs after the power-up. The trim run
has the one stop at t_trim and ends at t_refine. The release run starts
from its last point by the same hand-over, with the trim, reference edge
and release time that the trim run printed, and has no stop.

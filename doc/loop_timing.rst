Loop bench run time
===================

The whole transistor loop holds every leaf block of the IP on the
schematic: about 700 PSP MOS devices, 150 VBIC npn13G2 devices and the
kit's resistors and capacitors. Its DC operating point does not converge
(doc/failures/loop_operating_point.rst), so the bench powers the IP up from
zero supplies in preset. The bias block needs about 230 ns to settle at tt,
after which the bench measures the ring, sets band and trim, aligns the
reference 600 ps ahead of the feedback and releases the loop at about
300 ns. The phase step follows 72 reference cycles later, and the run ends
six cycles after it, at 840 ns.

Every transient uses trapezoidal integration with a 5.5 ps step limit,
50 points a cycle at 3.6 GHz, and KLU.

Slices
------

Each slice run is the loop deck at one corner with fixed band 5 and trim 32:
a power-up to the first band measurement, then 20 ns of the running IP,
timed with ngspice's ``rusage`` (``make slices`` runs all three). The
extrapolation adds the slice's cost per nanosecond over the rest of the run
to the power-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (points, CPU s)
     - 20 ns slice (points, CPU s)
     - Extrapolated run (CPU min)
   * - tt
     - 47,286 to 260 ns, 1,230
     - 3,639, 88.7
     - 63
   * - slow
     - 43,650 to 240 ns, 963
     - 3,639, 87.7
     - 64
   * - fast
     - 47,286 to 260 ns, 1,704
     - 3,639, 149.8
     - 113

All three slices ran while the sign-off runs of the block benches kept the
other seven cores busy, so their CPU seconds are those of a loaded machine.
The slice takes the same number of points at every corner because the step
limit, not the error control, sets the step. The cost is about 24 ms a point
at tt and slow and 41 ms at fast, where the run shared the machine with the
most other jobs.

What follows from it
--------------------

* The whole transistor loop runs at tt only, as the plan has it. At about an
  hour of CPU a corner, slow and fast would add two hours to CI.
* The bench is given 180 minutes in ``signoff/isarclk.toml``, about three
  times the extrapolated run. A first run with 60 minutes was stopped by
  signoff at about 800 ns of its then 940 ns, on a machine loaded with the
  block benches.
* Half an hour of every run is the power-up, so a faster bias start-up
  (50 ns instead of 230 ns) would save about a quarter of the bench.

Whole run and CI
----------------

The loop bench of the CI run (``.ci/run`` on a clean clone with an empty
HOME) at tt took 152,755 accepted points and 3,836 CPU seconds (64 minutes)
in its one ngspice run to 840 ns, close to the slice's extrapolation. The
whole of ``.ci/run`` took 79 minutes of wall time and 208 minutes of CPU on
this 8-core machine, with a loop slice run sharing it for its first half
hour. The loop bench sets the wall time: the block benches (ring at three
corners, iq with 30 samples at tt, pfd_cp with 30 samples at slow, mmd,
pfd_wide and bias_ramp at three corners) finish inside its run.

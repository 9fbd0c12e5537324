Whole-loop step response with a coarser time step
=================================================

The loop bench ends 20 cycles after its 1 ns reference step, because a run
on until the step settles (about 80 cycles more) does not fit CI at the
5.5 ps step limit. We tried to buy those cycles with a coarser limit: the
loop deck at tt with max_step 11 ps (25 points a cycle at 3.6 GHz) and 90
cycles after the step, otherwise unchanged.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, tt, schematic)
     - 5.5 ps, 20 cycles after (CI run)
     - 11 ps, 90 cycles after
   * - accepted points
     - 161,734
     - 123,260
   * - ngspice CPU s
     - 3,447
     - 3,553
   * - lock_error_ps
     - 78.8
     - 95.8
   * - start_error_ps
     - 617
     - 617
   * - ref_spur_dbc
     - -73.2
     - -72.7
   * - step overshoot, transistors against model (ps)
     - not settled
     - 266 against 209 (agree_peak 21.5%)
   * - step settling, transistors against model (ns)
     - not settled
     - 516 against 468 (agree_settle 9.3%)

The coarser step pays for 70 more cycles in about the same CPU time, and
the step settles inside the run. It was not kept, because the lock error
before the step moved from 78.8 to 95.8 ps with the step limit alone: the
run at 11 ps has not converged, so its 27% larger overshoot cannot be told
apart from integration error. At 5.5 ps the same 90 cycles would take the
ngspice run to about 5,000 CPU s and the bench past an hour and a half of
wall time, longer than CI allows. The loop bench therefore stayed at
5.5 ps and 20 cycles after the step.

A later attempt kept 5.5 ps and took the step earlier, at cycle 60 with 88
cycles after it, behind a larger lead at release. It met both agreement
rows but missed lock_typical and did not fit either (failure note
"Whole-loop release tail set by a trim at its end").

A third attempt kept the 600 ps lead and took the step at cycle 34 with 78
cycles after it. It met lock_typical (46.4 ps) and both agreement rows
(12.0% and 7.7%) with 160,900 accepted points, and it is the bench's
schedule (failure note "Whole-loop release tail set by a trim at its end").

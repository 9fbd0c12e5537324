Loop bench run time
===================

The whole transistor loop holds every leaf block of the IP on the
schematic: about 700 PSP MOS devices, 150 VBIC npn13G2 devices and the
kit's resistors and capacitors. Its DC operating point does not converge
(doc/failures/loop_operating_point.rst), so the bench powers the IP up from
zero supplies in preset. The circuit, its sources and its loads are in
``benches/loop.sp``, the run itself in ``benches/loop_control.sp``.

Schedule
--------

The bias block now settles in about 42 ns at tt, and the ring reaches its
final frequency about 25 ns after it starts. The bench reads the band at
80 ns and then spends 16 ns on each of trim, refined trim and alignment
(6 ns for the code to settle, 10 ns to count 24 ring cycles). The loop is
released about 10 ns later.

The phase step and the end of the run are not fixed. From 40 cycles after
the first reference edge the bench checks the phase error every second
cycle, and the 1 ns step comes ten cycles after the second check in a row
with less than 50 ps. After the step the checks start at 50 cycles, past
the overshoot, and the run ends at the first check with less than 80 ps,
which is 0.8 of the 100 ps settling band of ``measure/agree.py``.

The small-signal loop at tt (icode 1, 2.19 GHz/V, 4 kohm, 65 pF, 5.2 pF)
sets these lengths:

* After a 1 ns step the error overshoots by about 21% and then decays
  with the filter zero (R1 C1 = 260 ns), so it enters the 100 ps band
  about 72 cycles (480 ns) after the step. The run ends about ten cycles
  later, and a cap of 130 cycles leaves room for a loop 30% slower.
* The ring in preset decides the time before the step. In band 5 it runs
  at 3.77 GHz at tt, more than the trim range can take off, so it stays
  about 1.4% fast with the trim at code 0. The loop then needs about 105
  cycles to bring the error under 50 ps, against 60 for the 0.7% of the
  earlier ring. The cap is 130 cycles.

Every transient uses trapezoidal integration with a 5.5 ps step limit,
50 points a cycle at 3.6 GHz, and KLU.

Slices
------

The slice run is the loop deck with fixed band 5 and trim 32, powered up
to the first trim and then run for 20 ns, timed with ngspice's ``rusage``
(``make slices`` runs it at all three corners). The tt slice below was
taken with the band read at 90 ns and the new bias block, with the
machine shared by seven other simulation jobs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (points, CPU s)
     - 20 ns slice (points, CPU s)
     - Cost of the running IP
   * - tt
     - 19,286 to 106 ns, 413
     - 3,639, 90.0
     - 4.5 CPU s/ns

Slow and fast were not run again. With the earlier 240 ns power-up they
took 87.7 and 149.8 CPU seconds for the same slice. The power-up costs
less a nanosecond than the running IP because the ring starts only
after about 15 ns and the step limit binds only once it runs.

Whole run
---------

WHOLE_RUN

What follows from it
--------------------

* The whole transistor loop runs at tt only, as the plan has it.
* The faster bias start-up took about 150 ns off the power-up, but the
  run after release is longer than before, because the step now has to
  settle and the preset frequency error of the ring is larger.
* ``signoff/isarclk.toml`` gives the bench 180 minutes. The block
  measurement and the model that the bench runs after the transistor run
  add BLOCKS_AND_MODEL.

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

The 1 ns step comes at reference edge ``step_cycle`` (92) counted from the
first reference edge after release, and the run ends ``after_cycles`` (20)
edges after it, which covers the step's overshoot but not its settling.
Both are fixed in ``benches/loop.sp``. A first version placed the step and
the end by the lock error that ngspice measured in the run, but that
measurement read the feedback edge one or two periods off, so the run
always went on to its caps, about 1.86 us.

* After a 1 ns step the small-signal loop at tt (34 uA, icode 4 since the wider DAC; 2.19 GHz/V,
  4 kohm, 65 pF, 5.2 pF) overshoots by about 21% and then decays with the
  filter zero (R1 C1 = 260 ns). It enters the 100 ps settling band of
  ``measure/agree.py`` about 72 cycles (480 ns) after the step, and the
  comparison needs five more edges inside the band.
* The ring in preset sets the release transient. Band 5 reads 3.772 GHz
  at trim 32 at tt, more than the trim can take off, so the trim ends at
  code 0 and the ring runs at 3.630 GHz, 0.83% fast. The pump's
  proportional path holds the frequency within a few cycles, with a phase
  error of about 900 ps, and that error then decays with the filter zero
  (a time constant of about 26 cycles). With fb lagging by 600 ps at
  release the error swung through zero to about -1 ns (table below). The
  bench now lets fb lead when the ring runs fast in preset and lag when it
  runs slow, so the two errors add instead of swinging through zero. A
  short run with the step at cycle 14 gave -617 ps at the first edge and
  a peak of -924 ps at cycle 11. With the 26-cycle decay of the lagging
  run, that is an estimate of under 100 ps from about cycle 70 and about
  65 ps at cycle 82, the first of the ten cycles that lock_typical judges;
  the CI run below gives the measured figure.
* A run on until the step settles needs about 80 cycles after it, which
  would take the bench to about 1.35 us and 100 CPU minutes. It does not
  fit CI, so the agreement rows of the loop bench stay open and the split
  bench's settling run carries the comparison.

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

The one whole run on the frozen circuits before the fixed schedule placed
the step by the lock error and had fb lagging at release. It was stopped
at 766 ns, before the step, after about 65 CPU minutes. It reached the
release at 128 ns after 670 CPU seconds and then ran about 10.6 ns per CPU
minute (5.7 CPU s/ns) on the loaded machine.

.. list-table:: Phase error after release with fb lagging, frozen circuits at tt
   :header-rows: 1

   * - Cycle
     - 40
     - 50
     - 60
     - 64
     - 70
     - 80
     - 88
     - 92
   * - Error (ps)
     - -707
     - -516
     - -356
     - -304
     - -239
     - -160
     - -116
     - -100

A CI rehearsal on a clean clone with the fixed schedule (step at cycle 92,
end 20 cycles later, about 0.89 us) ran its block measurement near 3.6 GHz
beside the transistor run, and that measurement had ended after about 30
minutes of wall time. The transistor run had 21 CPU minutes after 28
minutes of wall time, because for the first half hour the block benches
held every core, and it ran at full speed after that.

CI run
------

A clean-clone run of ``.ci/run`` with an empty HOME on this 8-core machine, with the PTAT share
in the ring's control current, the latch-referenced trim DAC and the pump code chosen by band
and n, gave the figures below (CPU seconds of each ngspice or Icarus run as the benches print
them, schematic). The block measurement runs its ring deck with ngspice's sparse solver
(doc/failures/blocks_ring_klu_nan.rst), and the ten cycles on transistors are released after
the pump has settled (doc/failures/split_cycles_pump_settling.rst), so most of their time is the
power-up before release.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - model: block measurement, every band
     - 639
     - 681
     - 1,155
   * - model: the model's runs
     - 37
     - 38
     - 38
   * - split: block measurement near 3.6 GHz
     - 445
     - 422
     - 729
   * - split: settling run (accepted points)
     - 437 (34,290)
     - 440 (33,991)
     - 464 (34,800)
   * - split: ten cycles on transistors, of which power-up (accepted points)
     - 1,526, 1,222 (71,847)
     - 1,490, 1,185 (72,338)
     - 2,025, 1,653 (72,144)
   * - loop (accepted points)
     - 3,412 (161,844)
     -
     -
   * - ring_drift
     - 100
     - 79
     - 95

The ring_drift times are those of the design runs (``signoff sim``); its planted fault reruns
it at every corner. The ring bench at fast took 24.7 minutes of wall time in a design run beside
seven other simulations, and a second clean-clone CI run stopped it at the default 30 minutes, so
the bench now has 60 minutes, twice a loaded run. The loop bench reached lock_error 21.8 ps, start_error 524 ps, a reference
spur of -77.1 dBc and 25.6 mW at 3.600 GHz with icode 4. The whole run of ``.ci/run`` took
58.9 minutes of wall time and 359 CPU minutes (user and system time of all its processes,
21,593 s), against 74.4 minutes and 368 CPU minutes before. It ended SIGNOFF FAIL on iq_phase
alone (doc/failures/iq_phase_mismatch_margin.rst), which now stands in ``signoff/pending``.

What follows from it
--------------------

* The whole transistor loop runs at tt only, as the plan has it.
* The faster bias start-up took about 150 ns off the power-up, but the
  run after release is longer than before, because the step now has to
  settle and the preset frequency error of the ring is larger.
* A loop run at an 11 ps step limit with 90 cycles after the step took
  3,553 CPU s for 123,260 points, but moved the lock error from 78.8 to
  95.8 ps, so the bench stays at 5.5 ps (doc/failures/loop_step_time_limit.rst).
* ``signoff/isarclk.toml`` gives the bench 180 minutes, which such a run
  fits on a loaded machine with about an hour to spare. The model itself
  took 0.08 CPU s on a step of the same length.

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

The 1 ns step comes at reference edge ``step_cycle`` (34) counted from the
first reference edge after release, and the run ends ``after_cycles`` (78)
edges after it, which covers the step's settling and the five edges that the
comparison needs inside the band. Until this schedule the step came at edge 92
and the run ended 20 edges later, before the step had settled.
The run goes on past the step only if the release has settled first: one
cycle before the step the control script reads fb's edge nearest each of the
ten reference edges, as the lock error does, and if any is more than the
step's settling band (``settle_band``, 100 ps) away, the run ends two cycles
after the step. The release tail would then ride on the step response, which
could not settle into the band, and the comparison with the model, which
takes its step from a settled release, would mean nothing. The bench checks
the script's figure against the lock error read from the waveform.
Both are fixed in ``benches/loop.sp``. A first version placed the step and
the end by the lock error that ngspice measured in the run, but that
measurement read the feedback edge one or two periods off, so the run
always went on to its caps, about 1.86 us.

* After a 1 ns step the small-signal loop at tt (34 uA, icode 4; 2.19 GHz/V,
  4 kohm, 65 pF, 5.2 pF) overshoots by about 21% and then decays with the
  filter zero (R1 C1 = 260 ns). It enters the 100 ps settling band of
  ``measure/agree.py`` 65 to 78 cycles after the step, and the comparison
  needs five more edges inside the band.
* The ring in preset sets the release transient. At tt the trim ends at
  code 0 with the ring at 3.624 GHz, 0.68% fast, because the trim range of
  band 5 does not reach 3.6 GHz at the preset voltage. fb leads by 600 ps
  when the ring runs fast, so the slow tails of the start error and the
  frequency error have opposite signs.
* With the 600 ps lead the transistors' error stays under 72 ps from
  cycle 20 (CI run below). A step at cycle 30 to 35 with 80 cycles after it
  would settle inside about the present 112 cycles, but it has not been
  run, so the agreement rows of the loop bench stay open (failure note
  "Whole-loop release tail set by a trim at its end").
* The model reads the model bench's committed band table at the corner and
  no longer measures the blocks beside the transistor run, which saves
  about 504 CPU s in the bench. The model bench compares its fresh block
  measurement with that table, so a stale table fails there.
* The model starts at the trim code that gives the transistors' preset
  frequency in its table (17 for 3.624 GHz at tt), because the table reads
  band 5 1.9% below the whole loop's ring at the same codes. It takes its
  step at cycle 150, after its own release has settled.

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

The block measurement now runs once a corner. The model bench measures every band and compares
the result with the committed band table of its corner (section Band tables of the real-number
model notes), and the split bench reads that table in place of its own measurement near 3.6 GHz.
That takes the split bench's 1,596 CPU s of block benches in the table above (445, 422 and 729)
out of a CI run, which by this table puts it at about 332 CPU minutes. This is an estimate, and
no CI run has been made since. The loop bench reads the committed tt table too, and the ten cycles still spend most of their time in the power-up. On this
tree, ``signoff sim signoff/isarclk.toml split --corner tt`` printed every split figure of the
CI run above to the last digit (schematic). Its settling run took 478 CPU s and its ten cycles
2,604 CPU s, 2,270 of them before release, on a machine loaded with about 14 runs, so these CPU
seconds are well above those of the table.

Step at cycle 34
----------------

With the 600 ps lead the release settles to under 54 ps from cycle 25 at tt,
so the step comes at cycle 34 and the run still ends 112 cycles after
release. The run at tt (``signoff sim signoff/isarclk.toml loop --corner tt``,
schematic) took 3,981 CPU s for 160,900 accepted points beside a CI run, and
gave lock_error 46.4 ps over cycles 24 to 33, start_error 547 ps, a spur of
-68.4 dBc, 25.6 mW, agree_peak 12.0% and agree_settle 7.7% (failure note
"Whole-loop release tail set by a trim at its end").

Step at cycle 60
----------------

A run at tt (``signoff sim signoff/isarclk.toml loop --corner tt``,
schematic) with fb leading by 1.2 ns, the step at cycle 60 and 88 cycles
after it reached the release at 144.6 ns after 606 CPU s and ended after
5,808 CPU s for 205,590 accepted points, beside up to 14 other simulations.
It met agree_peak (12.6%) and agree_settle (8.8%), but its lock error was
129.6 ps, so it was not kept. The CI run with the present schedule ran at
the same time and took 5,472 CPU s for 161,844 points, against 3,412 s for
the same points on a quieter machine, so these CPU figures follow the load
and the accepted points are the figure to compare.

Bench costs after the crossings repairs
---------------------------------------

The design runs of this round (``signoff sim``, schematic, on a machine shared with other
simulations) give these costs. The block measurement now runs once a corner and the loop bench
reads the committed table, which takes about 2,100 CPU s out of a CI run. Other benches grew:

* The iq bench starts from zero supplies with the real chain cell on the I pair and its band
  search inside the transient, at 132 to 211 CPU s a run (5,065 s for the 30 samples at tt),
  so its 32 runs take about 95 CPU minutes.
* The mmd bench holds a 1.2 GHz case beside the 1.8 GHz one, at 774 to 998 CPU s a corner, and
  its fast_hot_low twins add one run at fast (707 s).
* The ring twins at fast_hot_low add one ring run at fast (647 s).
* The loop with the step at cycle 34 took 3,981 CPU s for 160,900 points beside a CI run.

With these, a CI run takes more than the 300 CPU minutes aimed at. The largest items are the
iq samples and the ten cycles' power-up (1,185 to 1,653 CPU s at each corner), which ngspice
cannot run at a coarser step limit within the same transient.

Ten cycles from a hand-over
---------------------------

The ten cycles on transistors now run as three ngspice runs, each started from the last point of
the one before through one ``.ic`` line a node (failure note "Power-up of the ten cycles at a
coarse step limit"):

* The power-up runs from zero supplies to 260 ns at a 20 ps step limit, with the ring held by
  1 ohm across ``ring_p`` and ``ring_n``. Nothing switches, and the bias, pump and filter settle
  as before.
* The trim run releases the ring at 260 ns, counts it and trims it at 306 ns, and ends at
  t_refine (322 ns), after its count of the trimmed ring and the reference placement.
* The release run places the reference and releases the pump, and runs the ten cycles, at the
  5.5 ps step limit like the trim run.

The ring then runs for 36 ns before its first count instead of about 280 ns. The hand-over
times and step limits do not depend on the ring's frequency. The runs below are
``signoff sim signoff/isarclk.toml split --corner tt`` and ``--corner slow,fast -j 2`` on this tree
(schematic), with the machine shared by about 18 other simulations.

.. list-table:: Accepted points and CPU s of the ten cycles on transistors
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - power-up, 20 ps, ring held
     - 13,015, 369
     - 13,015, 384
     - 13,020, 479
   * - trim run
     - 11,289, 263
     - 11,289, 323
     - 11,289, 448
   * - release run
     - 13,029, 296
     - 13,063, 438
     - 13,248, 488
   * - total
     - 37,333, 928
     - 37,367, 1,145
     - 37,557, 1,414
   * - single run (CI run above)
     - 71,847, 1,526
     - 72,338, 1,490
     - 72,144, 2,025

The points of every run are set by its step limit, so they hardly move with the corner. The CPU
seconds follow the load. A CI run that went on beside these runs still had the single run, and it
took 4,527 CPU s for 72,014 points at tt and 4,464 s for 71,691 points at slow. Against the CI run in the
table the ten cycles take 23% to 39% less CPU time on this loaded machine, and about half the
accepted points. The trim run saves every node for its hand-over, a raw file of about 240 MB that
the bench deletes once it has read the last point.

The figures of the ten cycles stay within their limits and near those of the single run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - cycles_count_error
     - 0
     - 0
     - 0
   * - cycles_correction_ok (charge)
     - 1 (+101.2 fC, +93.3 before)
     - 1 (+134.7 fC, +126.0 before)
     - 1 (+88.7 fC, +63.2 before)
   * - cycles_vce_max_v
     - 1.158 V
     - 1.090 V
     - 1.222 V
   * - error at the first and last edge
     - 286 ps, 193 ps
     - 268 ps, 236 ps
     - 266 ps, 162 ps
   * - trim code, ring before release
     - 20, 3.621 GHz
     - 8, 3.620 GHz
     - 25, 3.619 GHz

The largest VCE is at the I/Q divider's clock followers (``xqfp1`` at tt and fast, ``xqfn1`` at
slow). The settling run of the split bench is unchanged. At tt, slow and fast it gave
settle_lock_error 41.5, 46.5 and 34.7 ps, settle_start_error 637, 692 and 598 ps, agree_peak
3.76%, 9.87% and 9.36%, and agree_settle 5.64%, 5.48% and 0.51%, in 677, 612 and 660 CPU s. Every
row of the split bench is met at the three corners.

Scaled by the accepted points at the CI run's cost a point, the three corners would take about 40
CPU minutes less in a CI run. Against the CI table on this loaded machine they took about 26
minutes less. Neither figure has been checked by a CI run.

Block measurement at tt
-----------------------

The model bench at tt (``signoff sim signoff/isarclk.toml model --corner tt``, schematic) spent its
block measurement as below, on the same loaded machine. The ring deck now keeps only the ring and
I pair vectors after the heating run, which leaves the table exactly as it was (table_mismatch_pct
0 against the committed tt table). Its effect on the CPU time cannot be told apart from the load
(752.6 CPU s against 646 s in the earlier design run).

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s
   * - pump
     - 53.6
   * - pfd
     - 86.9
   * - chain
     - 60.5
   * - ring, heating run
     - 47.4
   * - ring, 46 points of every band and the trim codes
     - 474.4
   * - ring, -40 C and 125 C
     - 20.6, 9.3
   * - total
     - 752.6

The 46 ring points take two thirds of the measurement. They run on the sparse solver because of
the KLU failures at slow (doc/failures/blocks_ring_klu_nan.rst). KLU at tt and fast would save
about a quarter of that deck, but it was not run at those corners in this round.

What follows from it
--------------------

* The whole transistor loop runs at tt only, as the plan has it.
* The faster bias start-up took about 150 ns off the power-up, but the
  run after release is longer than before, because the step now has to
  settle and the preset frequency error of the ring is larger.
* A loop run at an 11 ps step limit with 90 cycles after the step took
  3,553 CPU s for 123,260 points, but moved the lock error from 78.8 to
  95.8 ps, so the bench stays at 5.5 ps (doc/failures/loop_step_time_limit.rst).
* ``signoff/isarclk.toml`` gives the bench 180 minutes. The run with the
  step at cycle 60 took 100 minutes of wall time on the loaded machine. The model itself
  took 0.08 CPU s on a step of the same length.

Extracted ring stage
--------------------

The first clean-clone CI run with the extracted ring stage in every bench that holds the ring
(a tree that still had the buffers' start-up clamp), took 84.1 minutes of wall time and 561 CPU minutes (user and system
time of ``.ci/run``). Its figures of cost:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - model: block measurement (CPU s)
     - 1,755
     - 1,000
     - 928
   * - split: settling run (CPU s, points)
     - 511 (34,451)
     - 554 (37,015)
     - 587 (35,790)
   * - split: ten cycles in three runs (CPU s)
     - 1,254
     - 1,189
     - 1,460
   * - loop (CPU s, points)
     - 4,808 (160,723)
     -
     -

The CPU minutes are far over the aim of 300. In that run the loop bench ran band 5, which the
extracted stage no longer brings to 3.6 GHz, so its figures failed; the bench now presets
band 6 and has not been run since.

Clean-clone CI run on the extracted stage without the clamp
-----------------------------------------------------------

The clean-clone run of ``.ci/run`` with an empty HOME on the tree with the extracted ring stage,
the buffers' start-up clamp taken out, the loop bench preset at band 6 and the ring bench's
100 pS node shunt ended SIGNOFF OPEN for isarclk (every failed row in ``signoff/pending``) and
SIGNOFF PASS for ring_stage. It took 92.2 minutes of wall time and 558 CPU minutes (33,490 s of
user and system time), with one whole-loop design run (5,203 CPU s) on the same machine beside
it, so the wall time is above the 90 minutes aimed at and an idle machine should take less. The
CPU seconds of the transistor runs as the benches printed them:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - model: block measurement
     - 1,877
     - 959
     - 828
   * - model: the model's runs
     - 45
     - 40
     - 37
   * - split: settling run
     - 526
     - 567
     - 582
   * - split: ten cycles (power-up, trim, release)
     - 1,316 (396, 394, 526)
     - 1,315 (374, 391, 550)
     - 1,694 (504, 520, 670)
   * - loop
     - 5,135
     -
     -

The loop bench, the critical path, took 5,135 CPU s, about 86 minutes on its own core. The CPU minutes are still
far above the 300 aimed at; the largest items are the loop, the 31 iq runs and the block
measurement at tt.

Design runs of the logic flow, jitter, logic-in-the-loop and buffer round
------------------------------------------------------------------------

These ran side by side on the 8 cores with up to nine simulations at once, so their CPU
seconds are above those of a quiet machine. Every figure is the user and system time that the
bench or ``/usr/bin/time`` printed.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s (accepted points)
     - Note
   * - loop, stand-in pins, ring counted at 100 to 107 ns
     - 6,472 (158,319)
     - lock_typical 85.3 ps, lock_start 728.4 ps, no step figures (schematic, ring stage
       extracted)
   * - loop deck with the control logic to 8 cycles after release
     - 1,254 (32,434)
     - d_cosim hook-up; cp_en rose once, 0.16 ns after the first reference edge
   * - loop with the logic, counted at 100 and at 140 ns
     - not recorded
     - both stopped near the step, before they wrote their waveforms
   * - jitter at tt, slow, fast
     - 546, 689, 1,405
     - kicked ring 379 to 768 s for 27,470 points, ring noise 88 to 325 s, pump and filter
       noise 1.7 s, two supply runs of 2,900 points each
   * - flow (OpenROAD, one core)
     - 240.6 and 290
     - 4.0 and 5.9 minutes of wall time; the second with the lock detector's synchronisers
   * - iq at tt with the vdd-driven clamp, nominal, slow, fast
     - 368, 280, 395
     - 15 mismatch samples by hand took 4,595 s
   * - mmd at fast and its fast_hot_low twin
     - 1,594 and 1,314
     - with the vdd-driven clamp in the buffers
   * - mmd and pfd_cp at the four crossings, with the mmd twins
     - 10,803 (all)
     - 1,119 to 1,810 s an mmd run (doc/crossings.rst)

The control logic adds a host that clocks the sequencer through its 1.5 us of bias and preset
waits within the first 92 ns, so the loop run grows by about two reference periods and by the
d_cosim events. The whole-run CPU with and without the logic is compared in the CI run below.

Clean-clone CI run of a409c05
-----------------------------

The clean-clone run of ``.ci/run`` with an empty HOME on commit a409c05 (the flow, the jitter
bench, the logic in the loop bench and the buffers' vdd-driven clamp) took 100.5 minutes of wall
time and 690 CPU minutes (41,415 s of user and system time) and ended SIGNOFF FAIL. The loop
bench with the logic stopped after 5,784 CPU s (172,764 points), and the clamp moved the block
measurement's delays off the committed band table (up to 12.3%), iq_phase to 4.378 degrees and
the ring_drift fault's run at slow to a failed operating point. The clamp and the loop bench
were taken out again, which returns those benches to the circuits of the 35a1580 run above; the
tree after it has not had a whole CI run.

Chain hold bench
----------------

The mmd_hold bench (doc/divider_chain.rst) runs once at each corner and once more for its twin
rows at ff, 125 C, 1.26 V and 2.625 V. Its design runs (``signoff sim``, schematic, six runs side
by side) took 211 s at tt, 180 s at slow, 243 s at fast and 235 s at the twin corner, about 14.5
CPU minutes for the four runs that CI makes. The hold is 0.5 us at a 50 ps step limit, so most
of its 12,000 to 14,000 points are spent before the chain starts. The hand runs at slow with a
20 us hold took 29.8 CPU minutes (100 ps limit, plain trapezoidal) and 32.3 CPU minutes (100 ps
limit, damped), and are not part of CI.

The design runs of the mmd bench on the chain with cell 3's modin tied high took 1,464 s at tt,
1,461 s at slow, 1,645 s at fast and 1,424 s at fast_hot_low, with four to five simulations more
than cores on the machine. The model bench's three corners and the logic bench (33 s) ran beside
them. The block measurement differed from the committed band tables by under 1e-5 %
(table_mismatch_pct), so the tables were not recorded again.

Clean-clone CI run of c51cb4d
-----------------------------

The clean-clone run of ``.ci/run`` with an empty HOME on commit c51cb4d (the chain with cell 3's
modin tied high and the mmd_hold bench) took 2 h 35 min of wall time and 1,082 CPU minutes
(64,886 s of user and system time) and ended SIGNOFF FAIL. The loop took 8,014 CPU s for 161,057
points, against 5,135 s in the CI run of 35a1580 before the chain's change, and the mmd
bench 2,065 s at tt and 2,082 s at slow, against 1,464 and 1,461 s in design runs of the same deck
earlier that day. The loop alone, the critical path, took 133 minutes of wall time. The mmd bench at fast
ran past its 40-minute limit, and its rows had no value there. Every other failed row stands in
``signoff/pending``, and the loop's figures came out as before (lock_error 367.5 ps, start_error
447.4 ps, -58.3 dBc, 25.79 mW). The block measurement took 1,548, 1,785 and 3,287 CPU s at tt,
slow and fast, and the mmd_hold bench 302, 238, 353 and 275 s at tt, slow, fast and its twin
corner. The mmd bench now has 80 minutes. The CI run of the same tree on the CI machine did not
finish within its 120 minutes.

Two changes follow from it. The loop now ends two cycles after the step when the release has not
settled before it (section Schedule), which on this tree takes the 520 ns after the step, about
60% of its accepted points, out of the run. The project's own crossing twins, one more ring and one
more mmd run of about 21 minutes each, are now the first of the project's own rows, so they are
queued before the short benches instead of last.

Loop ending at the step
-----------------------

``signoff sim signoff/isarclk.toml loop --corner tt`` on commit 981f9ec (extracted ring stage),
which ran beside a clean-clone CI run of the same commit for all but its first 12 minutes, ended
two cycles after the step with release_settled 0: the release read 367.5 ps over the ten edges
before the step, against the 100 ps band. It took 2,741 CPU s for 68,936 accepted points, against
8,014 s for 161,057 points in the CI run of c51cb4d, and printed the same start_error (447.392 ps),
lock_error (367.481 ps), ref_spur (-58.3222 dBc), power (25.7889 mW) and step_peak (632.902 ps) to
the last digit. agree_peak and agree_settle have no value, as before.

Clean-clone CI run of 981f9ec
-----------------------------

The clean-clone run of ``.ci/run`` with an empty HOME on commit 981f9ec (the loop ending at the
step, the crossing twins queued first) exited 0 after 1 h 46 min 36 s of wall time and 707 CPU
minutes (42,419 s of user and system time): isarclk SIGNOFF OPEN with 60 of 67 rows passed and
every failure in ``signoff/pending``, faults 3 of 3 (331 s), ring_stage SIGNOFF PASS. The loop
design run above ran beside it for its first 45 minutes. The spec stage took 6,003 s.

.. list-table:: CPU s of the largest runs (schematic, extracted ring stage)
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - loop (accepted points)
     - 2,647 (68,936)
     -
     -
   * - model: block measurement
     - 1,155
     - 1,342
     - 2,339
   * - split: settling run
     - 720
     - 814
     - 818
   * - split: ten cycles, three runs
     - 1,604
     - 1,527
     - 1,877
   * - mmd
     - 1,217
     - 1,205
     - 1,348
   * - mmd_hold
     - 202
     - 172
     - 232

The mmd and mmd_hold twins took 1,131 s and 219 s. The 33 iq runs took 11,616 s in all, the most
of any bench, and the jitter bench 2,427 s at its three corners. Every run took 0.58 to 0.80 of its
CPU time in the run of c51cb4d, so that run's machine was slower, not its tree.

The loop ended after 44 minutes, and the runs of the locked rows had all started by 80 minutes.
The two crossing twins, the ring's and the mmd bench's, then ran alone for about 20 minutes on
two of the eight cores, and they set the end of the spec stage. Each is one whole bench at one
more corner, and a run of the project's own rows cannot be queued before those of the locked
rows, so the 90 minutes aimed at need shorter twins or a cheaper iq bench.

Divider and buffer bench
------------------------

The rows iq_phase_slow, iq_phase_fast and their duty rows run benches/iq_mismatch.sp, 30
mismatch samples and one nominal run at slow and at fast (62 runs). Each run is 30 ns from the
operating point on the schematic divider and buffers. In ``signoff sim signoff/isarclk.toml
iq_mismatch -j 4`` beside an iq run on four more cores, the 60 sample runs took 40.3 s of analysis
on average and 2,416 s in all (about 40 CPU minutes). The rows come last in
``signoff/isarclk.toml``, so their runs start after every other run has started and fill the
cores that the two crossing twins leave idle at the end of the spec stage.

In the same runs the machine was slower than in the CI run of 981f9ec: the iq bench's samples at
tt took 395 to 535 s of analysis against 293 to 420 s there, for the same 17,245 accepted points,
and the mmd bench 1,930 to 2,123 CPU s a corner against 1,205 to 1,348 s; at tt its 1.8 GHz record
held 78,124 lines against 77,744.

In the clean-clone CI run of 92f0ceb, on the machine in that slower state, the loop took 3,031 CPU s
for 68,986 accepted points and printed lock_error 367.182 ps, start_error 447.471 ps, ref_spur
-59.16 dBc and 25.87 mW, with release_settled 0 as before. That run was stopped before its end,
with the ring at slow, the iq samples after the twentieth and the project's own rows still to
run; its ring runs at tt and fast took 37 and 46 minutes of wall time. The CI run of 47cdab9 on
the CI machine took 6,709 s in all and failed its spec stage (failure note "Ring bench lost an
operating point at slow after the buffers' change").

Clean-clone CI run of 35a5c56
-----------------------------

The clean-clone run of ``.ci/run`` with an empty HOME on commit 35a5c56 (the ring bench's bias
nodesets) exited 0 after 1 h 53 min 54 s of wall time and 818 CPU minutes (49,060 s of user and
system time): isarclk SIGNOFF OPEN with 66 of 73 rows passed and every failure in
``signoff/pending``, faults 3 of 3 (312 s), ring_stage SIGNOFF PASS. The spec stage took
6,446 s. Nothing else ran on the machine after its first minute. The ring bench, with its bias
nodesets, found an operating point in every run and took 27, 29 and 32 minutes of wall time at
tt, slow and fast and 22 minutes at fast_hot_low. The two crossing twins started
between 81 and 91 minutes into the run and ended at about 107 and 108 minutes, the last runs of
the spec stage. The wall time is 27% over the 90 minutes aimed at and 5% under the 120 minutes
that a CI run is allowed; the CI run of 47cdab9 on the CI machine took 6,709 s in all.

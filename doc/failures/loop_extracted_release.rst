Whole-loop release on the extracted stage
=========================================

On the schematic stage the loop bench at tt ended its trim at code 0 with
the ring 0.68% fast, placed fb 600 ps early, and met lock_typical (46.4 ps),
lock_start (547 ps), agree_peak (12.0%) and agree_settle (7.7%). On the
extracted stage it misses them.

Runs
----

* The clean-clone CI run of the first extracted-stage tree (bench preset
  band 5; it still had the buffers' start-up clamp): band 5, trim 63, ring
  at 3.589 GHz in preset, lock_typical 372.6 ps, lock_start 456 ps, no
  agreement figures.
* ``signoff sim signoff/isarclk.toml loop --corner tt`` with the bench
  preset at band 6 (extracted stage, the other blocks schematic, 5,264 CPU s,
  161,057 points): the ring ran at 3.833 GHz in band 6 at power-up, the run
  moved it to band 5 (3.6 GHz lies 6.5% below band 6 and 4.2% above band 5
  in log scale), the trim went to 63 and the ring read 3.591 GHz in preset.
  lock_typical 367.5 ps, lock_start 447.4 ps, ref_spur -58.3 dBc, power
  25.8 mW, no agreement figures.

What the second run shows
-------------------------

At 0.6 V the trim range of band 5 ends at about 3.59 GHz and that of band 6
starts at about 3.66 GHz, so no code puts the preset ring within a trim step
of 3.6 GHz at tt on the extracted stage. The ring, read in 4 ns windows of
the written waveform with vctrl held near 0.594 V, was still settling after
the last trim change at 112 ns: 3.582, 3.586, 3.592, 3.595, 3.597, 3.599 GHz
at 112 to 136 ns, about a 10 ns time constant, so the preset count (118 to
128 ns) read it 0.25% slow when it ran at about 3.600 GHz at release.

The bench therefore placed fb late, and held the lag to 447 ps under its
500 ps cap. The phase error at each reference edge after release (fb minus
ref, ps):

.. list-table::
   :header-rows: 1

   * - Edge
     - 0
     - 4
     - 8
     - 12
     - 13
     - 16
     - 20
     - 24
     - 28
     - 32
   * - Error
     - 447
     - 425
     - 261
     - 45
     - -5
     - -138
     - -233
     - -323
     - -357
     - -367

vctrl rose from 0.594 to 0.609 V by edge 9 and came back to 0.594 V by
edge 33, where the ring ran at 3.6007 GHz. The error crossed zero at edge 13
and went on to -367 ps, far beyond the 21% overshoot of the small-signal
loop at tt, so the lag start drives the loop outside its small-signal
response. The cause of that (the PFD's handling of a late fb near its reset
release, or the pump at its limits) has not been found.

Third run: fb placed early
--------------------------

A copy of the bench in which fb is placed 600 ps early whichever way the
preset ring errs (``signoff sim signoff/isarclk.toml loop --corner tt``,
extracted stage, 5,203 CPU s, 161,260 points, beside a CI run) ended in the
same band, trim and preset frequency. It gave lock_start 653.5 ps (met),
lock_typical 232.3 ps (not met), ref_spur -64.6 dBc, 25.8 mW and no
agreement figures. Placing fb early halves the error before the step but does not
bring it under 100 ps, so the change was not taken into the bench.

Cause of the large swing
------------------------

The swing is set by the charge on C1 at release and by the ring's frequency
error in preset, not by the pump or the PFD leaving their small-signal range
(failure note "Whole-loop lock error set by the filter's charge at release").
A loop fitted to the second run's errors needs C1 6 to 10 mV above the
voltage at which the ring runs at 3.6 GHz, and then reproduces both the
late start (358 against 367.5 ps) and the early one (235 against 232.3 ps).

Fourth to sixth runs
--------------------

The bench now presets band 5 and trim 63 from power-up, starts both filter
nodes at the voltage that the preset holds (0.5943 V), places fb 600 ps
early whichever way the ring errs, and counts the ring once, after the
preset. The three runs were started side by side (``signoff sim
signoff/isarclk.toml loop --corner tt``, extracted ring stage, the other
blocks schematic):

* ``build/signoff/runB_hold``, the stand-in pin sources, count at 100 to
  107 ns: still running after 5,347 CPU s, no figures yet
* ``build/signoff/runC_logic``, the same with the control logic on the pins
  through d_cosim: still running after 4,865 CPU s, no figures yet
* ``build/signoff/runD_logic_late``, the logic and the count at 140 to
  147 ns: still running after 3,796 CPU s, no figures yet

The count of the short run before them showed that the preset had not
settled at 100 ns, and that of run D read the ring at 3.585 GHz, 0.43% slow,
at 140 ns. With codes fixed from power-up, band 5 at trim 63 ends up slower
at the preset voltage than after the bench's own band and trim search
(3.599 GHz at 135 ns in the second run), and the fitted loop puts the lock
error of a 0.3 to 0.45% slow start at 110 to 300 ps for any start within
the PFD's range (a 500 ps lag does best). The frequency error in preset is
therefore still the cause after these runs.

Status
------

lock_typical, lock_start, agree_peak and agree_settle stand in
``signoff/pending`` with the figures of the second and third runs, after
three recorded runs and three more not yet ended. The next step is in the
preset frequency: band 5 at trim 63 runs 0.3 to 0.45% slow at the preset
voltage at tt on the extracted stage, and band 6 at trim 0 about 1.7% fast,
so either the trim range or the preset voltage (the bias block's vpre) has
to put the ring within a trim step of 3.6 GHz before the start error can be
chosen to cancel what is left.

Bench with the control logic in CI
----------------------------------

The bench with the control logic through d_cosim, the filter started at the voltage that the
preset holds, band 5 and trim 63 preset and the ring counted at 140 to 147 ns ran in the
clean-clone CI run of commit a409c05. After the count it stopped with "command 'stop' would set
breakpoint in the past, ignored!" and wrote no waveform (5,784 CPU s and 172,764 accepted
points). The control file computes the next stop from a time that the later count had already
passed. The bench was therefore returned to the version of the three recorded runs, and the
d_cosim hook-up stays in benches/ctrl_host.sv, benches/ctrl_cosim.sp and benches/cosim.py with
its tests. The run with stand-in pins and the ring counted at 100 ns (lock_typical 85.3 ps,
lock_start 728.4 ps, no step figures) is the best figure so far.

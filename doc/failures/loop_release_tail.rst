Whole-loop release tail set by a trim at its end
================================================

The loop bench takes its 1 ns step at cycle 92 after release, a schedule
set when the earlier trim left the ring 0.83% fast, so a run on until the
step has settled does not fit CI. The wider trim DAC
did not bring the preset within one trim step of 3.6 GHz at tt. The loop
bench's counts in the clean-clone CI run read band 5 at 3.787 GHz at trim 32
after power-up. The first trim asked for code -3 (with the 0.137% first
guess of the LSB), the refine for code -19, and both were held at 0. The
ring then ran at 3.624 GHz in preset, 0.68% fast. Band 4 lies about 10%
lower, more than codes 32 to 63 add. At the preset voltage the trim range
of band 5 at tt ends short of the target, so the frequency error at release
is a property of the circuit and not of the bench.

With fb leading by 600 ps in that run, the error crossed zero at cycle 25
and overshot to +54 ps (table at the end), and the lock error of 21.8 ps
was read over cycles 82 to 91.

Cause
-----

Both errors leave a slow tail that decays with R1 C1. A leading start
leaves a positive tail (the overshoot of a phase step) and a fast ring a
negative one, so a larger lead takes the frequency error's tail off. We ran
the model from the model bench's band table at tt, with band 5 at trim 17,
which runs at the transistors' preset frequency (3.626 GHz), and at trim 16
(3.621 GHz). Figures in ps, model:

.. list-table::
   :header-rows: 1

   * - Lead at release
     - 0.6 ns
     - 1.0 ns
     - 1.2 ns
     - 1.4 ns
   * - trim 17, largest error over cycles 50 to 59
     - 188
     - 114
     - 76
     - 39
   * - trim 17, error at cycle 60
     - -114
     - -57
     - -28
     - 0
   * - trim 16, largest error over cycles 50 to 59
     - 141
     - 67
     - 30
     - 30
   * - trim 16, error at cycle 60
     - -83
     - -26
     - 2
     - 31

With fb 0.6 ns ahead at release the model's largest error over cycles 82 to 91 is
32 ps at trim 17 and 21 ps at trim 16, against 21.8 ps on the transistors
in the CI run, so the transistors settle at least as fast as the model at
trim 17.

A lag cannot be made larger in the same way. The PFD's flops are held in
reset for about 610 ps after the first reference edge (pfd_release_s), and
dn is still set from the preset. An fb edge that lags by more than that
sets dn again, the PFD pairs each reference edge with the fb edge before it
and pumps down. The model in band 5 at trim 10 slips a cycle with a lag of 620 ps and
does not with 550 ps.

The model was also started from the transistors' trim code. At trim 0 its
ring runs 1.8% slow, because the band table reads band 5 1.9% below the
ring in the whole loop at the same codes. Its release transient then had a
tail of about +100 ps at cycle 92, which the earlier comparison carried.

Attempt
-------

We ran the loop bench at tt (``signoff sim signoff/isarclk.toml loop
--corner tt``, schematic) with fb leading by 1.2 ns, the step at cycle 60
and 88 cycles after it. The model started at trim 17, the code that gives
the transistors' preset frequency in its own table, with the same start
error, and took its step at cycle 150, after its own release had settled.

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, tt, schematic)
     - Lead 1.2 ns, step at 60, 88 after
   * - band, trim, preset frequency
     - 5, 0, 3.6244 GHz
   * - start_error_ps
     - 1124
   * - lock_error_ps (ten cycles before the step)
     - 129.6
   * - ref_spur_dbc, power_mw
     - -64.2, 25.6
   * - step overshoot, transistors against model (ps)
     - 241 against 211 (agree_peak 12.6%)
   * - step settling, transistors against model (ns)
     - 430 against 468 (agree_settle 8.8%)
   * - accepted points, ngspice CPU s
     - 205,590, 5,808 (606 to release)

Both agreement rows were met, but lock_typical was not. The transistors'
release was much faster than the model's at trim 16 or 17. The error
crossed zero at cycle 21 and overshot to +193 ps at cycle 34, so fb's 1.2 ns head start
took off far more than the frequency error's tail, and the error was still
+130 to +80 ps over the ten cycles before the step. The transistors behave as if the
ring's frequency error at release were a small part of the 0.68% counted in
preset.

The run also did not fit. It had 205,590 accepted points against 161,844
for the present schedule, 27% more. The machine was shared with up to 14
other simulations, and the CI run of the present schedule beside it took
5,472 CPU s, against 3,412 s on a quieter machine. The bench therefore keeps the step at cycle 92 with 20 cycles after
it and the 600 ps lead, and the agreement rows stay open.

What follows
------------

The clean-clone CI run of the same day (600 ps lead, step at cycle 92, 20
cycles after it) gives the transistors' release with the present lead.
Error at the reference edges after release, ps, schematic:

.. list-table::
   :header-rows: 1

   * - Cycle
     - 0
     - 10
     - 20
     - 25
     - 30
     - 35
     - 40
     - 50
     - 60
     - 80
     - 90
   * - Error (ps)
     - -524
     - -323
     - -72
     - 5
     - 43
     - 54
     - 51
     - 28
     - 6
     - -17
     - -22

* The 600 ps lead already takes off most of the frequency error's tail on
  the transistors. The largest error is 72 ps over cycles 20 to 29 and 54 ps
  over cycles 25 to 34.
* The step settled 65 cycles after it in the attempt above, so 80 cycles
  after it cover the settling and the five edges inside the band. A step
  at cycle 30 to 35 with 80 cycles after it needs 110 to 115 cycles after
  release against 112 before, which fits.
* The model keeps the frequency-matched trim and its own settled release,
  and reads the model bench's committed band table.

Fix
---

The bench keeps the 600 ps lead and takes the step at cycle 34, with 78
cycles after it, 112 cycles after release as before. The run at tt
(``signoff sim signoff/isarclk.toml loop --corner tt``, schematic, on the
circuits with the pump's preset switches and the reordered TSPC cells)
gave:

.. list-table::
   :header-rows: 1

   * - Figure (loop bench, tt, schematic)
     - Lead 0.6 ns, step at 34, 78 after
   * - band, trim, preset frequency
     - 5, 0, 3.6224 GHz
   * - start_error_ps
     - 547.3
   * - lock_error_ps (cycles 24 to 33)
     - 46.4
   * - ref_spur_dbc, power_mw
     - -68.4, 25.6
   * - step overshoot, transistors against model (ps)
     - 239.6 against 210.9 (agree_peak 12.0%)
   * - step settling, transistors against model (ns)
     - 434.8 against 468.3 (agree_settle 7.7%)
   * - accepted points, ngspice CPU s
     - 160,900, 3,981

The run read the band table of tt recorded before the pump's preset switches
(vpre 0.5943 V). The model's part, run again on the same transistor waveform
with the table recorded after them (vpre 0.5930 V, model trim 17 in place
of 16), gave agree_peak 12.1% and agree_settle 7.6%. The accepted points are
under the 161,844 of the schedule before; the CPU seconds were taken on a
machine shared with a CI run.

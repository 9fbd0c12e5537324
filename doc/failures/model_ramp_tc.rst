Temperature ramp at slow with the ring measured at both ends
============================================================

The model's temperature ramp (-40 to 125 C over 1 ms, n = 12) used one ring coefficient, a
chord from the corner to 27 C, or from 27 C to 125 C at tt. At slow that chord (-1.04e-3 /K
from 27 to 125 C) was extrapolated down to -40 C, and the ramp read 480 ps against 200 ps. The
block measurement now takes a chord from the corner to each end of the ramp, and the model is
piecewise linear about the corner's temperature. The figures below are from the model bench
at slow (block measurement on the schematic, then the model).

The ring in band 7 at 0.6 V and trim 32 runs at 3.9658 GHz at -40 C and 3.4539 GHz at
125 C, a chord of -8.98e-4 /K. The ramp still misses:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
   * - ramp_error_ps, ramp_slips
     - 337.8, 0
   * - lock at -40 C
     - band 6, trim 32, 0.5635 V
   * - ramp start (ring offset -8.75%)
     - trim 32, 0.7487 V
   * - ramp end
     - trim 63 (saturated 268 us in, at 4 C), 0.9924 V

Up to trim saturation the error stays under 88 ps. After it, vctrl climbs past 0.85 V, where
the pump's up current falls, and the error grows to 337.8 ps at 125 C.

Drift against trim and window
-----------------------------

The ramp runs in band 6. From -40 to 125 C the ring falls by a factor of 1.148 (13.8% in
logarithm). The drift tracker can take 31 codes of 0.1035% above mid-code, 3.2%. The ramp
case starts vctrl 10 mV under the window's upper edge, so the window gives nothing, and the
pump's measured range up to 0.85 V gives 4.5% more (3.436 to 3.596 GHz in band 6). That
leaves 6.1% for vctrl beyond 0.85 V, which takes it to 0.99 V, where the model's up current is
half its value at 0.85 V.

Holding vctrl at 0.85 V would need 9.3% from 31 codes, 0.30% a code, above the 0.25% of the
trim_lsb row. The loop does not need that much, though, since it tolerates vctrl a little past
0.85 V, and a larger step costs phase error at every trim move. We ran the ramp case alone on
the block parameters of the same slow run with every ring_trim_step and ring_trim_carry set to
one LSB (model):

.. list-table::
   :header-rows: 1

   * - LSB
     - ramp_error_ps
     - Largest error
     - vctrl at 125 C
   * - 0.09 to 0.10% (measured)
     - 337.8
     - at 125 C
     - 0.992 V
   * - 0.15%
     - 209.4
     - at 125 C
     - 0.958 V
   * - 0.175%
     - 159.2
     - at 125 C
     - 0.939 V
   * - 0.20%
     - 172.8
     - at each trim step
     - 0.921 V
   * - 0.225%
     - 194.9
     - at each trim step
     - 0.903 V
   * - 0.25%
     - 216.9
     - at each trim step
     - 0.885 V
   * - 0.30%
     - 261.0
     - at each trim step
     - 0.849 V

Every run had no slip and saturated the trim. A trim LSB of about 0.16 to 0.22% closes the
ramp at slow, best near 0.175%. That lies within the trim_lsb row, which judges the largest
step, as long as the largest step stays within about 1.1 times the mean, as it does at tt in
the ring bench. The same 0.175% on the tt and fast block parameters gives 126.9 ps and 102.4
ps (model, ramp case alone). It would take the trim DAC's unit about 1.7 times its present
current in band 6 at slow. The trim DAC has not been changed. Note that the loop's bandwidth
at slow (2.10 MHz) lies below the bandwidth row, which also makes each trim step cost more phase
there.

Second attempt: a larger trim unit
----------------------------------

We tried a trim DAC unit of 20 uA / 63 = 0.32 uA in place of 0.2 uA (xpd of ring_trim at m = 63
in place of 100), 1.58 times the step at every corner. The offset mirror xpf was narrowed from
1 um to 0.6 um to take back the 3.8 uA that the 32 larger units add at mid-code. A DC run of
ring_trim alone with ictl held at 1.05, 1.2 and 1.35 V gives the same mid-code current as before
within 0.1 uA at tt, slow, fast and at ss and -40 C (schematic).

The ring bench (schematic, ``signoff sim signoff/isarclk.toml ring --corner X``) before and
after the change:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - slow, after
     - fast, before
     - fast, after
   * - trim_lsb_max_pct (at most 0.25)
     - 0.1396
     - 0.2100
     - 0.1741
     - 0.1432
     - 0.2722 (missed)
   * - trim_step_min_pct (at least 0)
     - 0.1174
     - 0.1819
     - 0.1488
     - 0.1295
     - 0.2019
   * - mean step, codes 0 to 63
     - 0.124
     - 0.196
     - 0.160
     - 0.135
     - 0.215
   * - fmin_ghz (at most 2.4)
     - 1.8162
     - 1.8157
     - 1.5015
     - 2.2414
     - 2.2422
   * - fmax_ghz (at least 3.6)
     - 5.0136
     - 5.0128
     - 3.7437
     - 6.5434
     - 6.5444
   * - overlap_min_pct (at least 8)
     - 16.614
     - 16.622
     - 14.976
     - 18.018
     - 18.011

The band frequencies at trim 32 moved by under 0.03% at tt and 0.04% at fast. At slow the
block measurement of the model bench gives every table point within 0.07% of the band table
recorded before the change. The slow ring bench was not run before the change.

At fast the largest step is an outlier: codes 6 to 9 step by 0.230, 0.234 and 0.272% against
about 0.222% around them, so codes 9 and up read 0.05% high against codes 6 and below. One code
switches only bit 0 there, so the DAC cannot make that step, and a DC run of ring_trim shows its
steps even within 3% at every code. Without the outlier the largest step would still be 0.234%.

The block measurement at slow did not run as it stands with the new unit, for two reasons
in the ring deck, not in the circuit:

* The heating run at band 0, 0.35 V and trim 0 now runs at 1.437 GHz, and its last 2 ns held
  only two rising edges, one period where the bench needs two. The frequency over the last 4 ns
  serves.
* The run at -40 C at slow found no operating point (gmin and source stepping failed), as in
  the failure note "Ring operating point at slow and -40 C". The same deck's operating point, run by
  hand, converged with the 0.2 uA unit and failed with the larger unit alone or the narrower
  xpf alone, so the operating point there hangs on small changes. A shunt of 1e12 ohm on every node
  (``option rshunt=1e12`` before that run) let it converge.

The figures below come from the model bench at slow with those two changes made to a copy of
the tree, and not committed:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, before
     - slow, after
   * - ring_trim_step_b6, b7
     - 0.1035%, 0.0925%
     - 0.1637%, 0.1463%
   * - ring_tc_cold_per_k
     - -8.98e-4
     - -9.44e-4
   * - ramp_error_ps, ramp_slips
     - 337.8, 0
     - 225.2, 0
   * - ramp start, trim and vctrl
     - 32, 0.7487 V
     - 32, 0.7486 V
   * - ramp end, trim and vctrl
     - 63, 0.9924 V
     - 63 (saturated), 0.9627 V
   * - lock_time_us
     - not rerun
     - 11.18
   * - bandwidth_mhz
     - 2.10
     - 2.09 (band 7, 0.683 V, 1.54 GHz/V)
   * - ratio_glitches
     - not rerun
     - 0 of 5724

The ramp still misses. The larger step takes 5.0% over 31 codes in place of 3.2%, but the
chord to -40 C came out 5% steeper than in the run before the change, and vctrl still ends at
0.96 V, past the pump's range. With the chord of the run before the change put back into the
same block parameters, the model gives 182.5 ps and vctrl ends at 0.948 V (model, all cases
on that parameter file). Either the -40 C run's shunted operating point or the cooler heating
run at trim 0 (ictl 3.8 uA lower than before) may move the chord. At tt, with no shunt, both
chords also came out about 1% steeper than in the band table (-2.77e-4 and -5.72e-4 /K), which
points at the heating run, but we have not separated the two.

The same change at tt (model bench, schematic blocks, then the model, tree as committed):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
   * - ramp_error_ps, ramp_slips
     - 85.3, 0
     - 135.3, 0
   * - ramp start, trim and vctrl
     - 32, 0.745 V
     - 32, 0.7445 V
   * - ramp end, trim and vctrl
     - 63, 0.817 V
     - 63 (saturated), 0.7783 V
   * - lock_time_us
     - 11.07
     - 11.10
   * - bandwidth_mhz
     - 3.08 (59.3 degrees)
     - 3.08 (59.3 degrees)
   * - ratio_glitches
     - 0 of 6858
     - 0 of 6862

At fast (model bench, tree as committed) the ramp reads 127.9 ps against 81.3 ps before, with
no slip, the trim moving from 32 to 44 and vctrl from 0.7419 to 0.7505 V. The block
measurement there gives 0.219% a code in band 3 (0.139% before) and a chord 2.9% steeper than
the band table's (-1.91e-4 /K). The other figures are as before: lock_time reads the 40 us
limit because the band search sets cal_fail at n = 8, bandwidth 3.79 MHz, and 0 ratio
glitches in 10568 periods.

A unit that is the same at every corner cannot meet both ends. The fast ring's band 3 takes
1.34 times the relative step of the slow ring's band 6 at the same unit current (block
measurement), so 0.175% in band 6 at slow means about 0.234% mean and 0.243% at code 0 at
fast, before any outlier. A
unit that grows towards slow and hot, or a ramp that starts further inside the window, would
close the ramp with margin on the trim_lsb row. The 0.32 uA unit missed trim_lsb at fast and
did not close the ramp at slow, so ring_trim keeps its 0.2 uA unit and the ramp at slow stays
open.

Third attempt: the drift cut at its source
------------------------------------------

The drift came from the ring's currents, not from the trim. Every tail current derived from
the flat bandgap current while the V-to-I's output fell over temperature, and the ring's own
drift at fixed currents differs by band (+4.5% in band 0 to -12.6% in band 7 at tt). The
control current now carries a PTAT share that grows with the band code, and the trim unit
follows the latch diode current (doc/ring_drift.rst, doc/trim_lsb.rst). At fixed codes and
0.6 V the ring moves by at most 2.89% (tt), 2.80% (slow) and 3.19% (fast) from -40 to 125 C in
bands 0, 7 and the band nearest 3.6 GHz (ring_drift bench, schematic). The model bench
(block measurement on the schematic, then the model, ``signoff sim signoff/isarclk.toml model
--corner X``) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ramp_error_ps, ramp_slips
     - 97.5, 0
     - 94.3, 0
     - 1.6, 0
   * - ring chords, cold and hot (/K)
     - +1.99e-4, -1.30e-4
     - -1.63e-4
     - +4.10e-5
   * - ramp start, trim and vctrl
     - 32, 0.457 V
     - 32, 0.748 V
     - 32, 0.456 V
   * - ramp end, trim and vctrl
     - 26, 0.470 V
     - 52, 0.756 V
     - 32, 0.447 V
   * - range errors
     - 0
     - 0
     - 0

The ramp at slow now stays inside the pump's measured range, with 11 codes to spare. At tt the ring ends faster than it starts, so the trim steps down. At fast
the ring rises by about 0.7% over the ramp, which vctrl takes up without a trim step, so the
ramp there exercises no trim step.

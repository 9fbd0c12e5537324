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

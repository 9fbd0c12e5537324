Jitter budget
=============

Every figure on this page is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so we take the ring's sensitivity from charge kicks in a
transient and the noise of its devices from ``.noise`` at fixed bias points of the cycle, and
combine them by the Hajimiri-Lee model. The other sources are ``.noise`` of each block at its
operating point in lock, shaped by the loop's transfer functions. The reference floor is an
assumed input, not a simulation.

The bench is ``benches/jitter.py`` (decks ``benches/jitter_ring.sp``,
``benches/jitter_ring_noise.sp`` and ``benches/jitter_loop_noise.sp``). The budget itself is
in ``jitter/``: ``isf.py`` (kicks to ISF), ``noise.py`` (``.noise`` files), ``loop.py``
(transfer functions) and ``phase_noise.py`` (Hajimiri-Lee, integration, supply ripple). The
ring stage is the extracted layout in every deck that holds it. The other blocks are the
schematics.

Lock point
----------

The bench runs at n = 12, with the ring at 3.6 GHz. The ring feeds the I/Q divider's
divide-by-two and the chain divides by n, so the ratio from the ring to the PFD is 2n = 24
against the 150 MHz reference. The band, the lock vctrl, the pump code and the loop values
come from the committed band table of the corner (``corner_band_table`` in
``benches/spice_run.py``), exactly as the logic's pump code table and the model take them:

* band: the band that the search finds at the preset, and vctrl where that band reaches
  3.6 GHz at trim 32 (``searched_band`` and ``lock_vctrl`` in ``design/pump_code.py``);
* pump code: the logic's code for that band and n (rtl/pump_code.sv);
* Kvco and pump current: ``ring_gain`` and ``pump_current`` of ``benches/model.py`` at that
  vctrl and code;
* R1, C1, C2 and the PFD's pulse in lock (``pfd_reset_s``): the table's entries.

The model bench checks the committed table against its fresh block measurement in the same
sign-off run (row band_tables). The bench measures its own ring frequency in the kicked run
as a check of the lock point.

Ring
----

One transient holds the ring as the ring bench does (ip/ring.sp with the bias block, the V-to-I,
the I/Q divider, its chain and dummy inputs and the four buffers) at the lock band, vctrl and
trim 32, with trap and 200 steps a cycle. After 4 ns for the HBTs to heat, 20 triangular
charge kicks of 1 fC (4 ps base) go from outn into outp, one every 6 1/20 cycles, so they walk
through the cycle. Each kick's time shift is the step in a straight-line fit to three rising
crossings of outp - outn before it and three from the third crossing after it, which reads the
kick against the ring's own unkicked cycles. 1 fC moves a node by about 12 mV against a 0.7 V
swing, and the numerical floor of the fit is 10 to 20 fs against shifts up to 2.5 ps.

The ISF of a differential ring repeats inverted half a cycle on, so each kick also stands for
the opposite kick half a cycle later. The odd harmonics up to the 7th and the dc term are fitted
to both sets (``half_wave_fit``), which covers the gaps that a kick spacing off the ring's
period leaves in the cycle.

For the noise the ring is opened at the last stage's inputs, which are held at the values
that the transient shows at eight points of the cycle, and ``.noise`` of outp - outn against
a test current from outn into outp gives the node's equivalent noise current at each point.
Each point is a run of its own. A point without an operating point is taken once more with the
two inputs 10 mV closer together (doc/failures/jitter_ring_noise_operating_point.rst).
The white part is its density at the carrier and the low-frequency part is the excess at each
offset. The ring's free-running phase noise is then

  S_phi(f) = 4 [mean(h^2 S_white) + mean(h sqrt(S_low(f)))^2] / (2 pi f)^2

with h the ISF in rad/C and the means over the cycle (Gamma_rms for white noise, Gamma_dc for
flicker upconversion), and four for the four alike stages. In the loop it is high-passed by
1 / (1 + G).

Loop sources
------------

.. list-table::
   :header-rows: 1

   * - Source
     - Run
     - To the ring output
   * - Pump and PFD
     - ``.noise`` of the pump's output current with up and dn both on, held at the lock vctrl,
       with the bias block; scaled by the PFD's pulse over the reference period
     - 2 pi 2n / Icp x G / (1 + G)
   * - Filter resistor
     - ``.noise`` of the filter at vctrl with the pump open
     - 2 pi Kvco / s x 1 / (1 + G)
   * - V-to-I and bias
     - ``.noise`` of v(ictl), which sets every tail, referred to vctrl, in the opened ring
       with the bias block, the V-to-I and the trim DAC
     - 2 pi Kvco / s x 1 / (1 + G)
   * - Reference
     - assumed -150 dBc/Hz floor at 150 MHz
     - 2n G / (1 + G)

G = Icp Z(s) Kvco / (2n s), with Z the filter's impedance. Each source's S_phi is integrated
from 10 kHz to 40 MHz on a log grid and turned into time by 1 / (2 pi 3.6 GHz). The sources
are uncorrelated, so the total is their sum in power.

Supply
------

Two 4 ns transients of the same ring, with the whole vcc domain 25 mV above and below the
corner's vcc, give df/dvcc over the crossings from 2 to 4 ns. A ripple of amplitude A at fm
then moves the ring's phase by df/dvcc A / fm, which the loop high-passes, so the peak time
jitter is |df/dvcc| A / (2 pi f0 fm) |1 / (1 + G(fm))| for A = 20 mV and fm = 10 MHz.

Results
-------

The figures come from ``signoff sim -j 1 signoff/isarclk.toml jitter --corner C`` at tt, slow
and fast, one corner a run, with the ring stage extracted and the other blocks on the
schematic. They are estimates. The allocation is the architecture's jitter allocation at
3.6 GHz.

.. list-table:: rms jitter by source, 10 kHz to 40 MHz, ps (estimate)
   :header-rows: 1

   * - Source
     - Allocation
     - tt
     - slow
     - fast
   * - Ring
     - 1.5
     - 4.19
     - 4.06
     - 2.74
   * - Pump and PFD
     - 1.0
     - 0.48
     - 0.49
     - 0.42
   * - Filter resistor
     - 0.5
     - 0.70
     - 0.57
     - 0.70
   * - V-to-I and bias
     - 1.5
     - 59.41
     - 55.85
     - 50.54
   * - Reference, assumed -150 dBc/Hz
     - 0.8
     - 0.10
     - 0.10
     - 0.10
   * - Total (row jitter at most 8, jitter_stretch at most 6)
     - 2.5
     - 59.56
     - 56.00
     - 50.62

.. list-table:: Lock point, ring and supply figures
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Band, vctrl (V), pump code
     - 6, 0.522, 4
     - 7, 0.658, 9
     - 4, 0.612, 2
   * - Kvco (GHz/V), pump current (uA), PFD pulse (ps)
     - 2.215, 35.06, 236.6
     - 1.475, 46.70, 337.1
     - 2.637, 32.42, 170.2
   * - Ring frequency in the kicked run (GHz)
     - 3.595
     - 3.601
     - 3.593
   * - ISF rms and dc (rad/fC)
     - 0.0297, 0.0004
     - 0.0281, -0.0004
     - 0.0283, 0.0007
   * - Node white noise, mean over the cycle (pA^2/Hz)
     - 66.8
     - 70.8
     - 33.2
   * - df/dvcc (MHz/V)
     - -162.6
     - -48.2
     - -214.2
   * - Supply jitter, peak, 20 mV at 10 MHz (ps, row supply_jitter at most 5)
     - 15.89
     - 4.68
     - 20.95

At tt the free-running ring is at -83.8 dBc/Hz at 1 MHz, set almost wholly by the white part
of its node noise (4.14 of the ring's 4.19 ps). The loop's own sources are well inside their
allocations. The noise on the ring's control current from the bias block sets the total at
every corner (doc/failures/jitter_control_noise.rst), and the supply sensitivity misses the
stretch row at tt and fast (doc/failures/jitter_supply_sensitivity.rst). The reference term
is smaller than its allocation because the loop passes its 2n-fold copy only up to its 3 MHz
bandwidth.

The slow and fast figures come from the first runs at those corners, in which the bias points
ran one after another in one deck. There one point at slow (point 1) and two at fast (points 3
and 7) found no operating point, and each was read as a copy of the point before it. The control,
pump, filter, reference and supply figures do not depend on those points, and the ring's term
rests on the other seven and six points. Second runs at slow and fast, with one run a point and
the balanced operating point first, found no operating point at point 1 (slow) and point 3
(fast), nudged or not, so they gave no figures. The bench in the tree therefore fails at slow
and fast. The figures at tt come from
a run in which every point converged.

The plot below is the phase noise by source and the total at tt, from jitter_spectra.txt of the
tt run above, drawn by ``python doc/plots/phase_noise.py RUN/jitter_spectra.txt``
(matplotlib from requirements-plot.txt).

.. image:: plots/phase_noise_tt.png

Run time
--------

.. list-table:: CPU seconds (accepted points) of each ngspice run
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - Kicked ring, 37.9 ns
     - 379.1 (27,470)
     - 375.8 (27,470)
     - 768.0 (27,470)
   * - Ring noise, control and eight points
     - 88.1
     - 194.1 and 24.2 again
     - 324.9 and 148.0 again
   * - Pump and filter noise
     - 1.7
     - 1.7
     - 1.7
   * - Supply, vcc - 25 mV and + 25 mV, 4 ns
     - 36.5 (2,900), 40.5 (2,900)
     - 50.6 (2,900), 42.4 (2,900)
     - 79.3 (2,900), 82.9 (2,900)
   * - Total
     - 546
     - 689
     - 1,405

The second slow run took 374.8 s (27,470 points) for the kicked ring, 2.2 s for the control
run and 3.4, 115.3 and 95.1 s for points 0, 1 and 1 nudged before it stopped. The second fast run took 762.3 s (27,470 points) for the kicked ring, 2.4 s for the control
run and 12.0, 12.5, 5.1, 95.5 and 82.2 s for points 0 to 3 and 3 nudged. The fast corner
is over the 10 CPU minutes that the bench aims at, through the kicked run and the operating
point searches of the noise points. The bench's time limit in signoff/isarclk.toml is 60
minutes.

What the estimate leaves out
----------------------------

* The PFD's own edge noise. The PFD enters only through its pulse in lock, which sets how long
  the pump's noise reaches the filter.
* The noise of the I/Q divider, the divider chain and the buffers, and the I/Q divider's clock
  input noise on outp and outn (it is left out of the noise deck, doc/failures/jitter_ring_noise_operating_point.rst).
* The noise of the latch tails' own reference (vlat) apart from what reaches it through ictl,
  and the stages' common-mode noise other than through ictl.
* Correlation between the sources. The bias block's noise reaches the ring twice in this
  budget, through ictl (V-to-I and bias) and, while a stage is switched, as part of the node
  noise that the ring's term counts. The total is therefore an upper estimate on that share.
* The four stages are taken as alike, so the ring's term is four times that of the node that
  was kicked.
* Mismatch, the corners' crossings and any temperature but the corner's own.
* A check of the ISF's linearity with a second kick charge. The numerical floor of the fit
  was read from a run without kicks at tt (10 to 20 fs).

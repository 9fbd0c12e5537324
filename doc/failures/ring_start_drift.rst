Ring frequency drifts after start-up
====================================

The ring runs about 1% slow in the first nanoseconds after its operating
point and settles over about 20 ns. The drift was first put down to the
HBTs' self-heating, but it is the same with self-heating switched off in
every ring HBT (3.654 to 3.692 GHz at tt, band 5, 0.6 V). Self-heating
lowers the settled frequency by only 0.07%.

The cause is the latch-tail gate node vlat in ring_trim. When the ring
starts, the latch-tail emitters move up and kick vlat by about 7 mV through
the gate-drain capacitance of the 68 tail devices, and the vlat diode pulls
it back with a time constant of about 6 ns at 0.6 V, longer at 0.85 V where
the diode carries less current. The same node lags every change of vctrl,
so about a third of a vctrl step reaches the frequency with that time
constant.

Error of a reading against the settled frequency, from a run at tt that
starts at the operating point:

.. list-table::
   :header-rows: 1

   * - Point
     - Read at 1.5 ns
     - Read at 18 ns
   * - band 0, 0.35 V
     - -1.35%
     - -0.06%
   * - band 5, 0.6 V
     - -1.0%
     - -0.05%
   * - band 7, 0.85 V
     - -0.73%
     - -0.05%

The ring bench now holds its two range points (band 0 at 0.35 V and band 7
at 0.85 V) for 18 ns before it reads them. The other points are read after
1 ns. The drift cancels in the trim steps, which compare neighbouring codes,
and leaves the band overlap at most 0.6% high. Stepping bands inside one
transient instead does not save time, because the band decoder's level
shifters take about 3.5 ns to release a band capacitor.

Fewer trim codes were tried to save run time: the codes on both sides of
the first and the last carry into each bit (20 codes, 13 steps). Against
the full sweep of 64 codes at tt they gave the same smallest step (0.1174%
at 61 to 62) but not the largest one. The full sweep's largest step is
0.1396% at 38 to 39, a step of bit 0 alone, against 0.1300% for the subset,
so the bench still measures every code. At slow both gave the same figures
(0.1069 and 0.0968%).

The 38 to 39 step was itself an artefact of the drift: meas counted code
39 from a rise one period later than code 38 (failure note "Ring trim steps
read over shifted windows"). With every code read over the same span, the
subset and the full sweep give the same largest and smallest steps at tt
and fast, but the bench still measures every code.

Ring drift over temperature
===========================

The ring's control current ictl is the sum of the V-to-I output, a flat offset from the
20 uA bias current (xpo and xpf in ring_trim), the trim DAC and, since this change, a PTAT
share from the bias block. Every other current in the ring derives from the flat bandgap
current, and the V-to-I output at 0.6 V falls by 10 to 11.5% from -40 to 125 C, so without the
share the ring at fixed band, trim and vctrl slows at hot in every band but band 0.

PTAT share
----------

The Banba core's PTAT current is the current of the Q2 array through R1, VT ln 8 / R1, and Q1
carries the same current in two instances. Four further npn13G2 instances on the Q1 base copy
one Q1 instance each, so together they carry twice the PTAT branch. A pmos diode turns that
into a gate voltage for a 1:1 pmos output (ip_ring), and a second, wide pmos diode below it
holds the copies' collectors about two gate voltages under vcc. The output joins ictl in
isarclk_core. The flat offset was cut from 170 to 157 uA (xpo from 8 to 7 units, xpf from 1 to
1.7 um) so that ictl at 27 C stays where it was.

.. list-table:: PTAT output into 1.2 V and the copies' VCE (DC run of the bias block, schematic)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
     - VCE of the copies
   * - tt
     - 10.36 uA
     - 13.35 uA
     - 17.66 uA
     - 0.64 to 0.68 V
   * - slow
     - 9.39 uA
     - 12.08 uA
     - 15.92 uA
     - 0.42 to 0.48 V
   * - fast
     - 11.52 uA
     - 14.87 uA
     - 19.86 uA
     - 0.85 to 0.87 V

With V-to-I, bias and ring_trim at 0.6 V and trim 32 (DC run, schematic), ictl's diode voltage
at 27 C moved by under 0.1 mV at tt, slow and fast against the tree before the change. At
125 C it rose by 7.0, 6.6 and 7.4 mV and at -40 C it fell by 3.0, 2.9 and 3.2 mV at tt, slow
and fast. The new port:

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Direction
     - Use
   * - bias
     - ip_ring
     - current out, 0.4 to 1.4 V
     - PTAT share into the ring's control diode (ictl)

The ring bench has no bias block, so a B-source puts 2 VT ln 8 across an rppd of R1's size and
an F-source copies 1.02 times its current into ictl. It follows R1's corner and temperature and
is within 1% of the bias block's output at each corner's temperature.

Bench
-----

The ring_drift bench wires the bias block, V-to-I, ring and its I/Q divider load as
blocks_ring.sp does, holds vctrl at 0.6 V and trim 32, and runs each band it needs at -40 C and
at 125 C. It runs bands 0 and 7, then walks from the band that 11% steps below band 7 put
nearest 3.6 GHz until two neighbouring bands bracket 3.6 GHz (the mean of a band's cold and hot
frequencies). Each run reads three periods from 1 ns after its operating point. The ring still
runs about 1% slow there, from self-heating and the vlat settling, but both temperatures are
read over the same window. ``drift_max_pct`` is the largest of 100 (max / min - 1) over bands 0,
7 and the nearest, and ``drift_b0_pct``, ``drift_b7_pct`` and ``drift_near_pct`` give the sign
(hot against cold).

The temperature is set in the control section with ``option temp``. The slow run with
``.temp 125`` and the same deck with ``.temp -40`` gave the same frequencies at both ends to six
digits in all six runs, so the HBT transit time, whose model expression reads the temperature,
is re-evaluated. The bench takes 63 CPU s at slow (six runs), 74 s at tt and 82 s at fast (eight
runs).

Results
-------

The figures are hot against cold in percent, from the schematic. Before the change, the first
version of the bench ran every band on the tree before the change (slow by
``signoff sim signoff/isarclk.toml ring_drift --corner slow``, tt and fast by the same deck with
the corner's header). After the change they come from
``signoff sim signoff/isarclk.toml ring_drift --corner X``.

.. list-table::
   :header-rows: 1

   * - Band
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - 0
     - +4.47
     - +10.92
     - +4.05
     - +10.32
     - +4.97
     - +11.79
   * - nearest 3.6 GHz
     - -7.22 (5)
     - -2.96 (5)
     - -12.88 (7)
     - -9.70 (7)
     - -2.91 (3)
     - +2.25 (3)
   * - 7
     - -12.56
     - -9.31
     - -12.88
     - -9.70
     - -12.31
     - -9.04
   * - drift_max_pct
     - 14.36
     - 10.92
     - 14.79
     - 10.74
     - 14.04
     - 11.79

Bands 4 and 6 ran at tt and slow after the change: band 4 at tt moved by -0.38%, and band 6 at
slow, where the model's ramp runs, by -6.33% against -10.04% before. Band 2 at fast moved by
+4.00%.

The row is not met. Band 0 rises with temperature and band 7 falls, and an added control
current moves band 0 about 1.7 times as far as band 7, so the share was sized to balance the
two (doc/failures/ring_drift_band_spread.rst). What is left is a rise in band 0 and a fall in
band 7 at every corner, and the nearest band falls at tt and slow and rises at fast.

The ring bench, with the PTAT stand-in (``signoff sim signoff/isarclk.toml ring --corner X``,
schematic), meets its rows at every corner:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - range_low (at most 2.4 GHz)
     - 1.649
     - 1.439
     - 1.970
   * - range_high (at least 3.6 GHz)
     - 4.988
     - 3.771
     - 6.466
   * - band_overlap (at least 8%)
     - 16.79
     - 14.72
     - 18.72
   * - trim_lsb (at most 0.25%)
     - 0.1306
     - 0.1051
     - 0.1438
   * - trim_monotonic (at least 0)
     - 0.1189
     - 0.0948
     - 0.1335
   * - ring_vce (at most 1.6 V)
     - 1.021
     - 0.949
     - 1.063

The band for n = 12 is band 5 at 0.603 V at tt, band 7 at 0.742 V at slow and band 3 at
0.592 V at fast.

The bias start-up row stays met with the four copies on the Q1 base: 51.9 ns at slow and
33.4 ns at fast (bias_ramp, schematic), against 42.9 and 33.2 ns before. That bench does not
check the PTAT output.

The fault tests/faults/ring_ptat_share_missing.patch drops the output mirror. On a patched copy
the bench at slow gives 14.15% (band 0 +4.08%, band 7 -12.40%), against 10.74% without it.

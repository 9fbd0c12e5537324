Ring drift over temperature
===========================

The ring's control current ictl is the sum of the V-to-I output, a flat offset from the
20 uA bias current (xpo and xpf in ring_trim), the trim DAC and a PTAT share that depends on
the band. Every other current in the ring derives from the flat bandgap current, and the
V-to-I output at 0.6 V falls by 10 to 11.5% from -40 to 125 C. At fixed currents the ring's
own drift also depends on the band. Without a PTAT share band 0 rises by 4.0 to 5.0% from
-40 to 125 C, band 1 falls by 0.4 to 1.4% and band 7 falls by 12.3 to 12.9%, so each band
needs its own share (doc/failures/ring_drift_band_spread.rst).

PTAT share
----------

The Banba core's PTAT current is the current of the Q2 array through R1, VT ln 8 / R1, and Q1
carries the same current in two instances. Four further npn13G2 instances on the Q1 base copy
one Q1 instance each, so together they carry twice the PTAT branch, 13.4 uA at 27 C at tt. A
pmos diode of four fingers turns that into a gate voltage, and a second, wide pmos diode below
it holds the copies' collectors about two gate voltages under vcc. Two outputs copy the diode
in fingers of 3.3 uA:

* ip_ring, 13 fingers (43.4 uA at 27 C), joins ictl. It is the share of band 7.
* ip_band, 4 fingers (13.4 uA), is the reference of the band units in ring_trim.

Each band unit in ring_trim has a PTAT sink (fingers of the ip_band diode) and a flat source
(fingers of a pmos diode that carries a copy of the 20 uA bias current over six fingers). The
two meet on one node, and an hv nmos switch with sel_k on its gate joins that node to ictl.
sel_k is high while capacitor k is in, that is while the band code is below k, so unit k is on
in bands 0 to k-1. A unit takes its PTAT fingers out of ictl and puts back the same flat
current at 27 C, so ictl at 27 C is the same in every band and only its slope over temperature
changes. While a switch is open its node sits at a rail and the unit carries the smaller of its
two currents.

.. list-table:: Band units and the PTAT share of each band, in fingers of 3.3 uA at 27 C
   :header-rows: 1

   * - Band
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Fingers of unit k (k = band)
     -
     - 2
     - 1
     - 1
     - 2
     - 2
     - 2
     - 4
   * - Share
     - -1
     - 1
     - 2
     - 3
     - 5
     - 7
     - 9
     - 13

The share of a band is the 13 fingers of ip_ring less the units that are on. Band 0 gets one
finger less than nothing, because its own drift is positive. The steps were sized from the
drift of each band without a share and its sensitivity to the share (about 0.39% a uA of share
in band 0 down to 0.24% in band 7 at tt). A first build with 12 fingers in ip_ring and no share
in band 0 read +4.49% in band 0 and -2.87% in band 7 at tt, so one finger went to each end.

The flat offset was cut from 157 to 127 uA (xpo from 7 to 6 units, xpf from 1.7 to 0.65 um),
and the flat reference of the units (xnf) is 2.5% wide so that a flat finger equals a PTAT
finger at tt and 27 C (doc/failures/ring_band_unit_offset.rst). The new ports:

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Direction
     - Use
   * - bias
     - ip_ring
     - current out, 0.4 to 1.4 V
     - band 7 PTAT share into the ring's control diode (ictl)
   * - bias
     - ip_band
     - current out, into a diode
     - reference of the band units (ring port iptat)
   * - ring, ring_trim
     - iptat
     - current in, nmos diode
     - PTAT reference of the band units
   * - ring_trim
     - sel1 to sel7
     - vcc-level input from ring_band
     - unit k on while capacitor k is in

The ring_trim ports follow ibias in the order ``ibias iptat sel1 ... sel7 vcc vdd vss``. The
settling run's front end (benches/split_front.sp) has no band decoder and holds sel1 to sel7
low, as in band 7. Its map and its settling run read the same node, so the oscillator table
still pairs each vctrl with its band's frequency.

.. list-table:: PTAT outputs and the copies' VCE (DC run of bias, V-to-I, ring_trim and ring_band at 0.6 V and trim 32, schematic)
   :header-rows: 1

   * - Corner
     - ip_ring at -40, 27, 125 C
     - ip_band at -40, 27, 125 C
     - VCE of the copies
   * - tt
     - 33.7, 43.4, 57.4 uA
     - 10.4, 13.4, 17.7 uA
     - 0.64 to 0.68 V
   * - slow
     - 30.5, 39.3, 51.7 uA
     - 9.4, 12.1, 16.0 uA
     - 0.42 to 0.49 V
   * - fast
     - 37.5, 48.3, 64.5 uA
     - 11.6, 14.9, 19.9 uA
     - 0.85 to 0.87 V

In the same DC runs ictl's diode voltage at 27 C stays within 0.12 mV of the tree with the
uniform share in every band at tt (about 0.1 uA, under 0.1% of frequency), within 0.12 mV at
slow and 0.24 mV at fast. At 125 C it moves from -9.1 mV in band 0 to +15.1 mV in band 7 at
tt, and at -40 C from +3.8 mV to -6.8 mV.

The ring bench has no bias block, so a B-source puts 2 VT ln 8 across an rppd of R1's size and
two F-sources copy its current, 3.32 times into ictl and 1.02 times into iptat. They follow R1's
corner and temperature and are within 0.6% (ip_ring) and 0.8% (ip_band) of the bias block's
outputs at each corner's temperature. The iq bench carries the same stand-in.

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
is re-evaluated.

Results
-------

The figures are hot against cold in percent, from the schematic. "None" is the tree without a
PTAT share, from the first version of the bench, which ran every band. "Uniform" is the
13.4 uA share of every band that came before the band units. "Band" is this design, from
``signoff sim signoff/isarclk.toml ring_drift --corner X``.

.. list-table::
   :header-rows: 1

   * - Band
     - tt none
     - tt uniform
     - tt band
     - slow none
     - slow uniform
     - slow band
     - fast none
     - fast uniform
     - fast band
   * - 0
     - +4.47
     - +10.92
     - +2.91
     - +4.05
     - +10.32
     - +2.82
     - +4.97
     - +11.79
     - +3.21
   * - nearest 3.6 GHz
     - -7.22 (5)
     - -2.96 (5)
     - +0.07 (5)
     - -12.88 (7)
     - -9.70 (7)
     - -2.59 (7)
     - -2.91 (3)
     - +2.25 (3)
     - +0.68 (3)
   * - 7
     - -12.56
     - -9.31
     - -2.09
     - -12.88
     - -9.70
     - -2.59
     - -12.31
     - -9.04
     - -1.70
   * - drift_max_pct
     - 14.36
     - 10.92
     - 2.91
     - 14.79
     - 10.74
     - 2.82
     - 14.04
     - 11.79
     - 3.21

The row (at most 7%) is met at every corner. Every band ran once at each corner with the bench
changed to walk up from band 1 through band 6 (a copy of the deck, same tree):

.. list-table:: Drift of every band, hot against cold in percent (schematic)
   :header-rows: 1

   * - Band
     - tt
     - slow
     - fast
   * - 0
     - +2.91
     - +2.82
     - +3.21
   * - 1
     - +0.34
     - +0.04
     - +0.75
   * - 2
     - +0.53
     - +0.29
     - +1.02
   * - 3
     - +0.30
     - +0.05
     - +0.68
   * - 4
     - +0.59
     - +0.24
     - +0.95
   * - 5
     - +0.07
     - -0.26
     - +0.43
   * - 6
     - -1.40
     - -1.76
     - -1.09
   * - 7
     - -2.09
     - -2.59
     - -1.70

Bands 1 to 5 stay within 1.1%, and what is left is band 0 rising and bands 6 and 7 falling by
about 3% at most. These runs took 189, 207 and 182 CPU s at tt, slow and fast (16 runs each),
and the bench itself 100, 79 and 95 CPU s.

The ring bench now feeds the ring from the bias block itself, as the loop does, in place of
ideal stand-ins. Its former 20 uA stand-ins had a 1 Mohm resistor from vcc beside them, which
ran every flat current about 8% high (19% at slow, where the bias block gives 18.2 uA), and a
PTAT stand-in that only copied the bias block's law. With the bias block
(``signoff sim signoff/isarclk.toml ring --corner X``, schematic) it meets its rows at every
corner:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - range_low (at most 2.4 GHz)
     - 1.701
     - 1.459
     - 2.009
   * - range_high (at least 3.6 GHz)
     - 5.083
     - 4.056
     - 6.265
   * - band_overlap (at least 8%)
     - 17.37
     - 13.05
     - 21.59
   * - trim_lsb (at most 0.25%)
     - 0.1566
     - 0.0998
     - 0.1885
   * - trim_monotonic (at least 0)
     - 0.1440
     - 0.0901
     - 0.1771

The slow ring runs faster than before at its 125 C, and the fast ring slower at its -40 C,
because the PTAT share is sized for the drift. range_high at slow rose from 3.74 to 4.06 GHz
and range_low at fast stays at 2.01 GHz. The trim step still spreads with the corner, since the
trim unit follows the latch current, which is smallest at slow and 125 C where the PTAT share
is largest (doc/trim_lsb.rst).

The bias start-up row stays met with the new outputs: 56.3 ns at slow and 34.0 ns at
fast (bias_ramp, schematic), against 51.9 and 33.4 ns before.

The fault tests/faults/ring_ptat_share_missing.patch drops the band 7 output mirror (ip_ring),
so ictl loses the share while the units still take theirs out. On a patched copy the bench at
slow gives 21.91% (band 0 -17.97%, band 7 -11.26%).

I/Q bench search read band capacitors before they were in
=========================================================

At the fast_hot_low crossing (ff, 1.14 V, 2.375 V, 125 C, bcs) the iq bench gave no figure. Its
five checks read 4.73 GHz in band 5, 4.35 GHz in band 2, 3.35 GHz in band 0, 3.08 GHz in band 1
and 3.39 GHz in band 2, and the measured window read 3.733 GHz in band 3, outside the 3.5 to
3.7 GHz that the post script accepts. It looked as if the ring were still slowing down between
30 and 62 ns.

Cause
-----

We ran two copies of the iq deck by hand at fast_hot_low with the ring, the V-to-I, the bias
stand-ins and the divider, without the buffers, the dummy and the chain input (schematic, no
mismatch), and wrote out the ring's control current, vlat, the bias nodes, the band selects,
the thermal node of an HBT in the first stage and the ring frequency.

With band 3 held from the start, the control current into the ring is flat at 147 uA from
10 ns on, and so are ibias_ring and the ring_trim reference. vlat still charges, from 0.67 V at
10 ns to 0.96 V at 30 ns and 0.975 V from 46 ns on. The ring reads 3.84 GHz at 30 ns and 3.77
GHz from 38 ns on. The signal pair heats by 2.4 K by 30 ns and 2.7 K by 50 ns, which moves the
ring by less than 0.1%. So the ring itself settles to within 2% by 30 ns.

With band 5 until 40 ns, then band 2 and at 65 ns band 3, the frequency after each step was:

.. list-table::
   :header-rows: 1

   * - Time after the step
     - 2 ns
     - 6 ns
     - 10 ns
     - 14 ns
     - 22 ns
   * - band 5 to 2 (capacitors 3 to 5 switched in), GHz
     - 4.61
     - 4.21
     - 3.58
     - 3.46
     - 3.42
   * - sel3 to sel5, V
     - 0.45
     - 1.13
     - 1.84
     - 2.19
     - 2.37

The step from band 2 to band 3 (capacitor 3 released) settled to 0.1% within 5 ns, since the
band decoder's nmos pulls sel down hard. A band capacitor is switched in by the decoder's weak
pmos latch alone, which at 125 C and 2.375 V takes about 12 ns to bring the frequency within 2%
and 20 ns to settle. The search allowed 5 ns after every step. The readings at 38 and 46 ns
were taken with the capacitors only partly in, so the search went on to band 0 and back up.
Its last check left band 3, which runs at 3.76 GHz at 0.6 V, with no check left to trim vctrl.

Fix
---

The check after a step to a lower band now waits 12 ns (cap_settle) instead of 5 ns, and the
checks go on while they fall before 62 ns, so the last step is still 18 ns ahead of the
measured window. A run that never steps down keeps its former schedule of five checks (tt,
slow and slow_cold).

At fast_hot_low (``signoff sim signoff/crossings/isarclk_crossings.toml iq --corner fast_hot_low
--samples 0`` on this tree, schematic) the search stepped from band 5 to band 2 at 30 ns and
then trimmed vctrl at 45, 53 and 61 ns, reading 3.464, 3.512 and 3.606 GHz, and ended at
0.705 V. The window reads 3.644 GHz, with a phase error of 0.012 degrees, duty cycles of 50.09%,
a largest VCE of 1.040 V and 11.01 mW.

Toggling between two bands
--------------------------

With the longer wait, the run at mos_ff_passives_wcs (ff, 1.26 V, 2.625 V, -40 C, wcs) failed.
Its checks read 2.955 GHz in band 5, 3.838 GHz in band 7, 3.405 GHz in band 6 and 3.854 GHz in
band 7, and the window read 3.387 GHz in band 6. Bands 6 and 7 are 13% apart there and 3.6 GHz
lies near their middle, so each reading rounded to the other band. The old schedule read band 6
with its capacitor partly in, which happened to land within half a band and stopped the
toggling. A single step back to the band just left is now a vctrl step instead. The run then
stayed in band 7 and trimmed vctrl to 0.504 V, and the window reads 3.602 GHz.

Figures
-------

``signoff sim signoff/isarclk.toml iq --corner X --samples 0`` and ``signoff sim
signoff/crossings/isarclk_crossings.toml iq --corner X --samples 0`` on this tree (schematic,
no mismatch). Only mos_ff_passives_wcs was run with the rule against toggling. The other searches
never stepped back to a band they had left, so the rule does not change their runs. Band and
vctrl are where the search ended. The CPU time is ngspice's analysis time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl (V)
     - Ring (GHz)
     - Phase error (deg)
     - Duty (%)
     - Largest VCE (V)
     - CPU (s)
   * - tt
     - 5, 0.558
     - 3.588
     - 0.008
     - 50.64
     - 1.187
     - 165
   * - slow
     - 7, 0.635
     - 3.604
     - 0.023
     - 49.98 to 49.99
     - 1.165
     - 166
   * - fast
     - 3, 0.547
     - 3.583
     - 0.003
     - 50.47
     - 1.212
     - 239
   * - slow_cold
     - 7, 0.571
     - 3.586
     - 0.010
     - 50.91
     - 1.272
     - 227
   * - mos_ss_passives_bcs
     - 3, 0.637
     - 3.614
     - 0.021
     - 50.19 to 50.20
     - 1.078
     - 176
   * - mos_ff_passives_wcs
     - 7, 0.504
     - 3.602
     - 0.008
     - 50.57 to 50.58
     - 1.293
     - 288
   * - fast_hot_low
     - 2, 0.705
     - 3.644
     - 0.012
     - 50.09
     - 1.040
     - 160

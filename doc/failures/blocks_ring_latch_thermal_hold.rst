Ring operating point at slow and -40 C
======================================

The ring runs at the ends of the model's temperature ramp start, like every table point, from
an operating point with the ring's HBT thermal nodes held by ``.ic`` at the values of the
heating run. At slow (ss, wcs, 1.14 V and 2.375 V) and -40 C that operating point still failed
after the ring deck had moved from KLU to the sparse solver: dynamic gmin stepping, true gmin
stepping and source stepping all failed, and ngspice named a resistor of the bias block.

We ran the composed run deck by hand (schematic, slow, -40 C, band 7, 0.6 V, trim 32, heated
values from the heating run at 125 C) with different sets of thermal nodes held:

.. list-table::
   :header-rows: 1

   * - Thermal nodes held
     - Operating point
   * - all 16 at their heated values
     - fails
   * - none
     - converges
   * - all 16 at 0 K
     - converges
   * - signal pairs (xq1, xq2) only
     - converges
   * - latch pairs (xq3, xq4) only
     - fails
   * - every pair at its mean
     - fails
   * - latch pairs at 0.01 K, at half their value or at 3 K
     - fails

Holding a latch pair's thermal node at any rise above the ambient stops the solution at this
corner, whatever the value. We have not found what in the Newton path makes it so. Left free,
the latch pairs sit at 1.30 K in the operating point against 1.07 K in the running ring.

The runs at the ramp's ends now hold the signal pairs only. At slow, 27 C and 125 C, where both
ways converge, leaving the latch pairs free moved the ring from 3.78215 to 3.78210 GHz and from
3.45285 to 3.45283 GHz (schematic, the same hand runs), under 2e-5 either way, so the chords
keep the table point, which holds every node, as their base.

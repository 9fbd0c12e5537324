Preset release disturbed the pump current
=========================================

The preset buffer's tail mirror, 80 units from ibias, dumped its gate
charge onto ibias when pre fell. ibias dipped 37 mV and the pump current was
10% off for more than 50 ns. The preset buffer now has its own diode.

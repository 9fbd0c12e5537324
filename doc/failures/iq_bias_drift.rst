I/Q divider bias drifted at twice the clock rate
================================================

The latch tails kicked the mirror gate through their gate-drain capacitance
at twice the clock rate, and the 20 uA diode rectified the kicks into a
drift with a time constant of about 5 ns. A 5 kohm and 1 pF filter now sits
between the diode and the mirror gates.

I/Q divider bias charged slowly
===============================

The 1 pF filter capacitor and about 0.5 pF of tail gates were charged by
the 20 uA diode current alone, and the divider's tail current settled to 2%
only 136 ns after the supply ramp at tt (178 ns at slow). The capacitor is
now 0.25 pF, and the divider settles in 66, 88 and 53 ns at tt, slow and
fast, counted from the same ramp. The 5 kohm resistor still keeps the
twice-clock ripple at the diode to 6 mV (3 mV before). The noise density at
the tail gates is unchanged up to 1 MHz and 30% higher at 10 MHz, and the
total from 10 kHz to 1 GHz rose from 77 to 95 uV rms.

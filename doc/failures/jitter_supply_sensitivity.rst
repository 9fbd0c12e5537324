Ring supply sensitivity
=======================

The ring at 3.6 GHz at tt moves by -163 MHz/V with the whole vcc domain (bias block, V-to-I,
ring and divider). 20 mV of ripple at 10 MHz, just above the loop bandwidth where the loop
passes the ring's phase with 1.1 times gain, then gives 15.9 ps of peak time jitter against the
5 ps of the stretch row supply_jitter.

Cause: the ring's load resistors, tails and control current all hang on vcc with no regulator,
and the control current's pmos sources in the V-to-I and ring_trim follow vcc.

Fix: not made. A regulated ring supply or cascoded current sources on vcc would lower the
sensitivity, and both change the ring's headroom (row ring_vce) and tuning rows.

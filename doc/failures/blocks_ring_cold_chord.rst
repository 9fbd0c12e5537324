Cold chord set by the heating run's pair imbalance
===================================================

With the latch-referenced trim unit, the model bench at slow read a ramp error of 468.1 ps
against 340.5 ps with the flat unit. The trim steps had grown by a third (ring_trim_step_b6
0.1036 to 0.1372%), but the block measurement's cold chord had grown from -9.00e-4 to
-1.04e-3 /K. In band 7 at 0.6 V and trim 32 the ring read 4.0344 GHz at -40 C against
3.9567 GHz with the flat unit, and the same within 0.03% at 125 C.

The trim DAC is not the cause. At code 32 both DACs give ictl within 0.14 uA of each other at
ss and -40 C, and over the window of the -40 C run ictl and vlat agree within 0.03%. The
difference comes with ring_thermal.spice, the signal pairs' thermal nodes that the heating run
(band 0, 0.35 V, trim 0) hands on. The latch unit's run read 3.9561 GHz with the flat unit's
thermal file, and the flat unit's run read 4.0343 GHz with the latch unit's file (the -40 C deck
of each run, by hand). The two files differ by up to 0.16 K in a temperature rise of about
2 K, and the warmer device of each signal pair changes between them. The heating run at trim 0
runs slower with the latch unit (1.343 against 1.389 GHz), since code 0 now lies 32 latch
units below mid-code, and that is enough to change them.

This was the open question of the second attempt in "Temperature ramp at slow with the ring
measured at both ends", whose chord also came out 5% steeper after a change to ring_trim. The
-40 C point of the block measurement hangs on the per-device state of the heating run by
about 2%, which is more than the ramp can take. It is not fixed here, since the ring deck and
blocks.py belong to the block measurement. With the flat unit's chord put into the latch
unit's parameter file, the model reads 241.5 ps (model, parameter file of the slow run).

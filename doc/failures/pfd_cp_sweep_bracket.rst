Pump bench sweep did not bracket the zero-charge point
======================================================

The pfd_cp sweep measured three cycles, at about -27, +13 and +53 ps of
offset after the clock drivers. At fast_hot_low (ff, vdd 1.14 V, vcc
2.375 V, 125 C) the zero-charge point lay near -39 ps. The post script then
found no sign change of the net charge and the run ended in an error, as it
must, with no figure. Most of that offset came from the preset buffer's
leak into vctrl, about 2 fC a reference cycle at 0.35 V
(doc/failures/pump_preset_leak.rst).

The same sweep also failed with mismatch once the bench ran the loop's pump
code for each process. In a 30-sample run at tt with code 4 (``signoff sim
signoff/isarclk.toml pfd_cp --corner tt``, before the leak fix), 28 samples
gave -22.7 to +41.3 ps and two lay below the -24 ps of the first measured
cycle.

We fixed both causes. The leak is gone, and the sweep now measures four
cycles from about -65 to +55 ps, so every zero-charge point inside the
50 ps limit is bracketed. The run is 31.2 ns long in place of 24.5 ns. After
the fix the nominal run at fast_hot_low gives -16.8 ps (at 0.85 V, code 2)
and the other levels +15.5 and -3.7 ps (``signoff sim
signoff/crossings/isarclk_crossings.toml pfd_cp --corner fast_hot_low
--samples 0``, schematic).

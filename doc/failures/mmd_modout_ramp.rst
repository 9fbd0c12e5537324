modout converter overdrove its lv inverter at power-up
======================================================

While the supplies ramped, the first cell's modout mirror gave far more
than its 150 uA into the 7.5 kohm load, and mo reached 1.94 V at the fast
corner for about 4 ns, on the gate of an sg13_lv inverter rated for
1.32 V. A diode-connected npn13G2 from mo to vss now holds mo near one
VBE. It carries almost nothing at the 0.7 to 0.8 V peak of a normal
modout pulse, so fb keeps its timing.

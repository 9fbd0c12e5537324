Band units moved the band frequencies at 27 C
============================================

The band units in ring_trim must leave ictl at 27 C the same in every band, within about 0.2%
of frequency. In the first build the flat reference of the units (xnf, a copy of the 20 uA bias
current into six pmos fingers) was 2 um wide like the reference it copies. A DC run of the bias
block, V-to-I, ring_trim and ring_band at tt and 27 C (schematic) put ictl's diode voltage in
band 0, where every unit is on, 1.04 mV under band 7, about 0.9 uA or 0.7% of band 0's
frequency.

The flat fingers were 2.2% short of the PTAT fingers. Both kinds of finger drive ictl at 1.23 V,
but their diodes sit at different voltages (the PTAT diode at 0.77 V, the flat diode 0.97 V
under vcc), so output conductance lifts the two mirrors by different amounts.

xnf is now 2.05 um. In the same DC run every band is within 0.12 mV of the tree before the band
units at tt, slow and fast, except fast at 0.24 mV, all under 0.2% of frequency.

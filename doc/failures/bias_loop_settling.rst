Bias loop settled slowly after release
======================================

After the presets released, the bias took 150 to 200 ns to settle to 2%.
The amplifier loop crossed at 5.9 MHz with 57 degrees of margin. Its second
pole, near 8 MHz, was vbp with twelve 32 um / 2 um mirror gates on it,
and the 10 kohm zero resistor with the 2 pF capacitor left a tail with a
time constant of 20 ns. In start-up the amplifier's tail node also had to
charge to 1.5 V through about 1 pF of input-pair gate and well at 40 uA,
which took about 35 ns.

The vbp mirrors are now 8 um / 0.5 um, which moves their pole above the
crossing, and the input pair is 32 um / 1 um. The amplifier loads and xmn are
16 um / 2 um and the z replica 4 um / 2 um, at the densities they had
before, so the operating point did not move. With 1 pF and 2.7 kohm the loop crosses at
23 MHz with 66 degrees of margin at tt, 14 MHz with 72 degrees at slow and
35 MHz with 58 degrees at fast. The output currents moved by less than 0.04%
and the references by less than 0.3 mV. The compliance spread across 0.4 to
1.6 V rose from 0.02 to 0.16%, because the mirrors are shorter.

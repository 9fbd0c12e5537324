Dummy clock pairs above BVCEO at the fast corner
================================================

The first cml_div23_dummy tied the collectors of its six clock pairs to vcc.
In the cell those collectors are the emitters of the data pairs, whose bases
sit within 300 mV of vcc, so they stay about one VBE below it. With the
collectors at vcc, the pair that is off holds its emitter about two VBE below
its base's supply, and the split bench's ten cycles at fast (ff, vcc
2.625 V, -40 C) put 1.700 V across xq1 of the dummy, the largest VCE of the
whole IP. At tt it was 1.570 V, at the same device.

Each side of the pairs now takes its collectors to the emitter of an npn
whose base and collector are on vcc, as the data pairs' bases are in the
cell. The pairs then see the cell's collector level and the cell's
base-collector bias, with no extra current and no resistor. In a hand run
at fast with the I/Q latch's levels (350 mV through 440 ohm at 1.8 GHz) the
largest VCE in the dummy fell from 1.64 to 0.96 V (1.02 V during the supply
ramp), and the input crossing of the old and new dummy both stay within
0.33 ps of the real cell's, with the same swing within 0.2%.

In the split bench (schematic) the largest VCE of the whole IP over the ten
cycles is now 1.222 V at fast and 1.091 V at slow, both at the clock
follower xqfn1 of the I/Q divider. The mmd bench at fast gives the same
figures as before the change (no wrong period, 4.24 mW, fb delay 528 ps),
and the iq bench at fast without mismatch gives the same VCE (1.213 V),
duty (50.40%) and power (11.04 mW) with the old and the new dummy, and
0.014 against 0.013 degrees of phase error.

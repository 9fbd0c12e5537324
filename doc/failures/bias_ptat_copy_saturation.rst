PTAT copies saturated under a body-biased level shift
=====================================================

The first PTAT output of the bias block had the four Q1 copies' collectors under two pmos
diodes, the lower one with its bulk on vcc to drop more voltage. With the body effect that
diode dropped about 1.4 V at tt, and the copies sat at 0.03 to 0.17 V of VCE, saturated. At
slow the output gave 8.5 uA at 27 C in place of about 12 uA, and its law was no longer PTAT
(DC run of the bias block with the output held at 1.2 V, schematic).

The lower diode now has its bulk on its own source and is twice as wide, so it drops about
one threshold. The copies sit at 0.42 to 0.87 V of VCE over -40 to 125 C at tt, slow and
fast, out of saturation and well under BVCEO, and the output follows the core's PTAT current
(10.4, 13.3 and 17.7 uA at -40, 27 and 125 C at tt).

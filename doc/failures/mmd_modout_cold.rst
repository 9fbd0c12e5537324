modout conversion failed at -40 C
=================================

At the fast corner the one-cycle pulse on the converter's mirror output
peaked at 0.58 V, below the inverter's threshold, so fb stopped. The
converter now has 7.5 kohm instead of 5.5 kohm, a more skewed inverter
(NMOS 2 um, PMOS 0.5 um) and a 4 uA bleed instead of 8 uA. A 0.3 um PMOS
had held fb high at 125 C.

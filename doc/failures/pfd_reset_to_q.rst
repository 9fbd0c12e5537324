Flip-flop reset-to-Q set the pump pulse ends
============================================

The kit flip-flop's reset-to-Q (about 265 ps at tt) ended the up and dn
pulses and matched poorly, giving about 18 ps of sigma in static phase
error. Both pulses now end through a NAND of Q with the delayed reset, so
they end on the common reset edge.

Kicks at the falling crossing
=============================

In the first slow run, a kick that fell within a picosecond of the falling zero crossing of
outp - outn lifted the signal back over zero for a moment. The crossing finder counted that as
a rising crossing, the kick's fit used a half period, and its ISF sample came out 1.49 rad/fC
against 0.06 rad/fC for its neighbours. A rising crossing now counts only after the signal has
been 0.1 V below zero, and the crossing that lies under a kick counts as after it.

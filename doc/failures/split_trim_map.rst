Control node map of the settling run read trim 0
================================================

The map of the ring's control node against vctrl is taken from operating
points. Its trim pins were pulse sources that rise with the supplies, and a
pulse sits at its initial value in an operating point, so the map was taken
at trim 0 and the settling run at trim 36. The oscillator table then ran
9 mV off and the preset frequency several percent off. The map deck now
drives the trim pins from DC sources.

Ten-cycle run released with the ring 1.4 % slow
===============================================

The first ten-cycle run took the whole-loop run's schedule: it read the
band 240 ns after power-up and trimmed twice. At tt the bias block still
moves the ring by about 0.5 % a period at that time, so the run chose band 4,
ran the trim to code 63 and released with the ring at 3.551 GHz. The phase
error grew from 375 to 808 ps over the ten cycles, although the count and
the sign of the correction were right. The run now takes band and trim from
the block measurement at the corner from power-up, corrects the trim once
with the measured step of that band, and places the reference from the
feedback's own last period.

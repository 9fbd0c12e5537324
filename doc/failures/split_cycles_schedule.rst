Ten-cycle run released off frequency
====================================

The first ten-cycle run took the whole-loop run's schedule: it read the
band 240 ns after power-up and trimmed twice. At tt the bias block still
moved the ring by about 0.5 % a period at that time, so the run chose band 4,
ran the trim to code 63 and released with the ring at 3.551 GHz. The phase
error grew from 375 to 808 ps over the ten cycles.

The second run took band and trim from the block measurement and held the
filter at the preset voltage. The ring inside the IP ran 2.5 % faster than
the block measurement predicts, the trim ran to code 0, and the ring was
released 1 % fast, so the feedback overtook the reference and the net pump
charge had the wrong sign for the applied offset.

The run now starts the filter at the block measurement's lock voltage for
trim mid-code with the preset off, and trims once, with the block
measurement's step, after the bias block has settled. A second trim from a
count in the run was tried first. It read the ring before it had settled
from the first change, measured a step of 0.094 % a code against 0.118 %,
and left the ring 0.6 % slow, so the error grew from 200 to 530 ps. With one
trim (code 10) the error stays between 277 and 309 ps over the ten cycles.

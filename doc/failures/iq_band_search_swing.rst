iq bench band search swung between two bands
============================================

The iq bench finds 3.6 GHz by stepping the band from short runs, with the
step rounded from the frequency ratio over the band spacing. With the bands
13.5% apart, 3.6 GHz lies 5.8% above band 4 and 7.4% below band 5 at tt,
and with mismatch some samples rounded up from band 4 and down from band 5
in turn. The search ran out of steps in band 5 and the ring ran at
3.84 GHz in 6 of 30 samples. The search now refuses a step back to the
band it has just left and moves vctrl instead.

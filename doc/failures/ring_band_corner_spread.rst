Band search out of reach at fast
================================

With the bands about 11% apart, band 0 ran at 2.70 GHz at fast with vctrl
at the 0.6 V preset and trim at mid-code, 8.1 counts above the 2.4 GHz of
n = 8. The search set cal_fail there, and the model bench's lock_time at
fast failed for n = 8. The ring bench did not show it, because band 0
still reaches 2.24 GHz at 0.35 V. The ring's frequency at one code moves by
1.46 to 1.68 from slow to fast, and the band span at the preset (2.16 at
fast) did not cover that spread times the 1.5 of the product's range.

The fixed load is now 21.5 fF instead of 28 fF and the band capacitors
16.1 to 20.8 fF, so the bands are 12.7 to 14.2% apart at tt and span 2.46.
Band 0 runs at 2.39 GHz at fast and band 7 at 3.78 GHz at slow at the
preset, and every n = 8 to 12 ends its search with vctrl between 0.52 and
0.68 V at every corner. The worst trim step rose from 0.143% to 0.207% at
fast, because the ring is now more load-limited.

Band capacitors sized for f proportional to 1/C
===============================================

The first band capacitors were a geometric series that assumed frequency
falls as 1/C. The stage delay grows faster than its load, so the bands came
out unevenly spaced. The capacitors are now sized from the measured 1/f
step of each band, which gives nearly equal values.

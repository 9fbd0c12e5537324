Temperature ramp started during the offset ramp
===============================================

The ramp case pulls the ring off frequency until vctrl reaches the window
edge, so the drift tracker has to act from the start. The offset moved at
0.5% a microsecond, and the loop trailed it by about 140 ps when the
temperature ramp began. That tracking error, not the ramp, set
ramp_error_ps. The offset now stops 10 mV short of the window edge and the
loop settles for 2 us before the temperature ramp starts, which gives
58 ps on the development parameters.

Trapezoidal ringing in the bias bench
=====================================

The sensed bias currents alternated by 5% every time step after the enable
edge, because plain trapezoidal integration does not damp the fast diode
nodes. The bias benches set xmu = 0.4, which keeps trapezoidal integration
with slight damping.

Pump bench read the dump node's history
=======================================

A shorter pfd_cp sweep that started from an operating point without the
preset, or released the preset only 5 ns before the first measured cycle,
read the static phase error 2.4 to 3.7 ps away from the old sweep at
0.85 V. The dump node settles over about five reference cycles, and the
charge it shares through the switched sources followed its start. Runs
with fb held at a constant offset put the zero-charge point within
0.4 ps of the old sweep, so the bench keeps the preset through the
operating point, releases it before the first edge and lets two cycles
settle before it measures. The three vctrl levels now take 65 ns each
instead of 78 ns, and the DC copy of the pump and its nine operating
points are gone, which halves the run.

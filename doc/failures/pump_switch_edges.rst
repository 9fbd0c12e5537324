Pump switch edges set the static phase error
============================================

With single-strength gates driving the four pump switches, the slow
switch edges left about 0.8 fC of net dn charge a cycle at zero phase
offset. At slow that put the zero-charge offset at +7.5 to +10.7 ps
before mismatch, and the 30 samples spread from -13 to +44 ps.
Double-strength gates (nand2_2, nor2_2) bring the offset to about
+2 ps, three samples compared level by level moved by 5 to 10 ps, and
the 30 samples now spread from -18.9 to +35.8 ps. In the one sample taken apart, most of
what is left came from the clock-to-Q mismatch of the two kit
flip-flops, which start the up and dn pulses.

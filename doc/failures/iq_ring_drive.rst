I/Q phase spread grew with the ring as the clock source
=======================================================

With the I/Q divider driven by the ring instead of an ideal CML source,
iq_phase reached 6.1 degrees in the first 12 samples at tt. There were two
causes.

* The ring's own mismatch moves its zero crossings, and its duty cycle
  spread from 48.2 to 51.1%. The master-slave divider places Q one clock
  high time after I, so a clock duty d gives an error of 180 (d - 0.5)
  degrees, up to 2.9 degrees here.
* The output buffers take about 235 ps from the divider's crossing to their
  output, and their delays differ by up to 4 ps under mismatch, mostly in
  the first stage. That alone gave up to 2.6 degrees.

The divider's clock followers are now AC coupled through 150 fF, and their
bases return through 20 kohm to the ring's common mode. The ring's offsets
no longer reach the clock pairs, whose duty stays within 49.2 to 50.8%. With
that change alone the worst of 30 samples was 4.50 degrees.

The buffers' first and second stages and their cross-coupled pair are now
twice as wide, with twice the coupling capacitance and half the feedback
resistance. The wider second stage moved the output duty from 50.3 to 51.9%,
and an output driver with a p to n ratio of 1.5 instead of 2 brings it back
to 50.4%. On the ten worst of those 30 samples (same mismatch draws) the
largest error fell from 4.50 to 3.79 degrees. Over 30 samples at tt the
worst is now 3.92 degrees, with duty cycles from 49.8 to 50.9%. The input
load of a buffer doubles to about 52 fF, which the divider and the chain's
first cell (through its modout converter) also see.

With the ring in the deck, the chain's first cell found no DC operating
point in any stepping method, so the bench puts a copy of its input stage
(cml_div23_dummy) on the I pair, as on the Q pair.

Buffer duty cycle set by the output stage's trip point
======================================================

With a feedback resistor around the output stage, the duty cycle equalled
the stage's trip point over vdd, 46.4% at first. A separate output driver
with a p/n ratio of 3.25 in the second stage now sets 50.4%. At the slow
corner the output then did not reach the rails from the second stage, so
the path has three stages.

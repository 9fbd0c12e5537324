Second-temperature ring point lost its operating point
======================================================

A heating run shortened from 15 to 12 ns held the ring's thermal nodes at
values up to 0.06 K apart from the longer run's, and moved the slowest
frequency, which sets every window, by 0.13%. The table moved by less than
0.01%, but at tt the second-temperature point (125 C) then found no
operating point: gmin and source stepping both failed and the transient
operating point stopped with a time step too small at an HBT of the bias
block. The heating run is back at 15 ns. The 125 C operating point with held
thermal nodes is fragile and may fail on other small changes of the held
values.

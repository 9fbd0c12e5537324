I/Q bench band search from zero supplies
========================================

The iq bench now starts from zero supplies with no operating point and searches the ring's
band and vctrl inside the one transient. Its first version counted the ring at 16 ns and
every 8 ns after. The run at tt (schematic, no mismatch) ended at 3.596 GHz with sound
figures, but the search went astray on the way:

- At 16 ns the ring ran at 4.6 GHz in band 5, where it settles at 3.64 GHz. The ring's latch
  reference (vlat in ring_trim) charges for about 30 ns after the supplies, and the ring runs
  fast until then. The search stepped two bands down, then back up one band at each of the
  next two checks, and it ended at 48 ns instead of about 30 ns.
- With the first count at 30 ns, the search at fast (ff, 1.26 V, 2.625 V, -40 C) stopped at
  46 ns with the ring at 3.589 GHz, within the 1 % at which it then stopped. The ring then
  drifted down while the divider bias settled, and the measured window read 3.534 GHz,
  close to the 3.5 GHz that the post script accepts. At slow the ring drifted up by 0.6 %
  over the same time.

The first count is now at 30 ns, and the search no longer stops at 1 %. It uses all five
checks (30 to 62 ns) to follow the drift, and the window is measured from 80 ns. The window
then reads 3.610 GHz at fast and 3.604 GHz at slow. The run is 86 ns long, against 25 ns when
the bench started from an operating point with the dummy on both pairs.

The first time limit of 10 minutes stopped the run at fast_hot_low of the crossings
(``signoff sim signoff/crossings/isarclk_crossings.toml iq --corner fast_hot_low --samples 0``)
at 46 ns. The machine was loaded at the time, and ngspice got about a third of a core (1.9 CPU
minutes in 6.5 minutes of wall time in the next run). The limit is now 20 minutes, about six
times the CPU time of one run.

At fast_hot_low
---------------

At the fast_hot_low crossing (ff, 1.14 V, 2.375 V, 125 C, bcs) the search did not settle at
first. The five checks read 4.73 GHz in band 5, 4.35 GHz in band 2, 3.35 GHz in band 0, 3.08 GHz
in band 1 and 3.39 GHz in band 2, and the window read 3.733 GHz in band 3. The ring was not
slowing down. Its band capacitors take about 12 ns to switch in there, and the search now waits
for them (failure note "I/Q bench search read band capacitors before they were in"). The other
three crossings reach 3.583 to 3.606 GHz.
